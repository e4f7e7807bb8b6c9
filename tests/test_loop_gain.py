"""The stability and amp_margin benches' loop-gain measure, run on a stand-in loop whose true
loop gain is solved here from its node equations."""

import re
from pathlib import Path

import numpy as np
import pytest

from wincyc.measure import MeasurementError, read_named
from wincyc.ngspice import run_deck

ROOT = Path(__file__).resolve().parent.parent

# stand-in: a gain of -A from the input gate g, an output pole through ROUT and CL, a capacitive
# divider CF/CG back to s, and an input that loads s through RG into CIN
A, ROUT, CL, CF, CG, CIN = 300.0, 200e3, 1e-12, 1e-12, 1e-12, 0.5e-12
NARROW, WIDE = 2e3, 5e3


def control_block(path):
    return re.search(r"(?ms)^\.control$.*?^\.endc$", (ROOT / path).read_text())[0]


def loop_gain(frequency, rg, loaded=True):
    """True loop gain, broken at the controlled source's input, which draws no current; or, not
    loaded, what a series voltage source alone at s reads, with s left unloaded by RG and CIN."""
    result = []
    for jw in 2j * np.pi * frequency:
        if loaded:
            nodes = np.array([[1 / ROUT + jw * (CL + CF), -jw * CF, 0],
                              [-jw * CF, jw * (CF + CG) + 1 / rg, -1 / rg],
                              [0, -1 / rg, 1 / rg + jw * CIN]])
            o, s, g = np.linalg.solve(nodes, np.array([-A / ROUT, 0, 0]))
            result.append(-g)
        else:
            nodes = np.array([[1 / ROUT + jw * (CL + CF), -jw * CF], [-jw * CF, jw * (CF + CG)]])
            o, s = np.linalg.solve(nodes, np.array([-A / ROUT / (1 + jw * rg * CIN), 0]))
            result.append(-s)
    return np.array(result)


def margin(rg, loaded=True):
    frequency = np.logspace(5, 10, 50001)
    loop = loop_gain(frequency, rg, loaded)
    below = np.nonzero(np.abs(loop) < 1)[0][0]
    return 180 + np.degrees(np.unwrap(np.angle(loop)))[below]


def stand_in(bench, rg, gain=A, offset="0", current_source=True):
    injection = "iinject 0 s dc 0 ac 0" if current_source else ""
    return f"""loop-gain stand-in
.param config=1 level=0.55 hold=0
vvdd vdd 0 1.2
vmeter_bias vdd bias 0
rbias bias 0 60k
vvsum vsum 0 0.35
vlevel lev 0 {{(config==1 ? 0.35 : level) + {offset}}}
eamp oi lev g vsum {-gain}
rout oi o {ROUT}
cl o 0 {CL}
cf o s {CF}
cg s 0 {CG}
rg inn g {{{rg}}}
cin g vsum {CIN}
ldc s vsum 1t
vbreak inn s dc 0 ac 0
{injection}
{control_block(bench)}
.end
"""


STABILITY = ["phase_margin_deg", "reset_margin_deg", "margin_0v25_deg", "margin_0v55_deg",
             "margin_0v85_deg", "bias_current_ua", "output_offset_v"]


@pytest.mark.parametrize("worst", [2, 4])
def test_stability_counts_the_input_loading_and_keeps_the_worst_case(tmp_path, worst):
    # RG grows with the level, and one configuration, phase 1 or hold, has the wider RG
    rg = f"(config=={worst} ? {WIDE} : {NARROW})*(1 + level)"
    figures = read_named(run_deck(tmp_path, "stability", stand_in("benches/stability.sp", rg)), STABILITY)
    for name, level in (("margin_0v25_deg", 0.25), ("margin_0v55_deg", 0.55), ("margin_0v85_deg", 0.85)):
        assert figures[name] == pytest.approx(margin(WIDE * (1 + level)), abs=0.3)
    assert figures["reset_margin_deg"] == pytest.approx(margin(NARROW), abs=0.3)
    assert figures["phase_margin_deg"] == pytest.approx(margin(WIDE * 1.85), abs=0.3)
    assert figures["bias_current_ua"] == pytest.approx(20.0, rel=1e-3)
    assert figures["output_offset_v"] == pytest.approx(0.0, abs=1e-6)


def test_known_margins_differ_from_a_voltage_source_alone():
    # the stand-in gives the measure something to count: a voltage source alone reads each case
    # about 10 degrees away from the true margin
    assert margin(NARROW) == pytest.approx(75.3, abs=0.1)
    assert margin(NARROW, loaded=False) == pytest.approx(65.9, abs=0.1)
    assert margin(WIDE) == pytest.approx(59.5, abs=0.1)
    assert margin(WIDE, loaded=False) == pytest.approx(47.9, abs=0.1)


@pytest.mark.parametrize("offset, largest", [("(config==3 ? -0.02 : 0.005)", 0.02),
                                             ("(config==1 ? 0.005 : -0.03)", 0.03)])
def test_stability_output_offset_is_the_largest_distance_from_the_set_level(tmp_path, offset, largest):
    figures = read_named(run_deck(tmp_path, "stability", stand_in("benches/stability.sp", NARROW, offset=offset)),
                         STABILITY)
    assert figures["output_offset_v"] == pytest.approx(largest, abs=1e-6)


def test_stability_without_a_crossover_fails(tmp_path):
    with pytest.raises(MeasurementError):
        run_deck(tmp_path, "stability", stand_in("benches/stability.sp", NARROW, gain=0.5))


def test_stability_without_the_current_source_fails(tmp_path):
    with pytest.raises(MeasurementError):
        run_deck(tmp_path, "stability", stand_in("benches/stability.sp", NARROW, current_source=False))


AMP_MARGIN = ["reset_margin_deg", "hold_margin_deg", "phase_margin_deg", "crossover_mhz", "bias_current_ua"]


@pytest.mark.parametrize("worst", [0, 1])
def test_amp_margin_counts_the_input_loading_and_keeps_the_worst_case(tmp_path, worst):
    rg = f"(hold=={worst} ? {WIDE} : {NARROW})"
    figures = read_named(run_deck(tmp_path, "amp_margin", stand_in("benches/amp_margin.sp", rg)), AMP_MARGIN)
    assert figures["reset_margin_deg"] == pytest.approx(margin(WIDE if worst == 0 else NARROW), abs=0.3)
    assert figures["hold_margin_deg"] == pytest.approx(margin(WIDE if worst == 1 else NARROW), abs=0.3)
    assert figures["phase_margin_deg"] == pytest.approx(margin(WIDE), abs=0.3)


def test_amp_margin_without_a_crossover_fails(tmp_path):
    with pytest.raises(MeasurementError):
        run_deck(tmp_path, "amp_margin", stand_in("benches/amp_margin.sp", NARROW, gain=0.5))
