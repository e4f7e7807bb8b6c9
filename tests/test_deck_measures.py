import re
from pathlib import Path

import pytest

from wincyc.levels import LSB
from wincyc.measure import MeasurementError, read_named
from wincyc.ngspice import run_deck

ROOT = Path(__file__).resolve().parent.parent
LEVEL = 0.55


def control_block(path):
    return re.search(r"(?ms)^\.control$.*?^\.endc$", (ROOT / path).read_text())[0]


def pwl(points):
    return "pwl(" + " ".join(f"{time}n {value:.9f}" for time, value in points) + ")"


def gate(windows, vdd=1.2):
    """A gate drive high over each (closing, opening) in ns, with 1 ns edges."""
    points = [(0, 0.0)]
    for closing, opening in windows:
        points += [(closing, 0.0), (closing + 1, vdd), (opening, vdd), (opening + 1, 0.0)]
    return pwl(points)


def steps(start, changes):
    """A level that starts at start and takes each (time in ns, level) of changes with a 1 ns edge."""
    points, level = [(0, start)], start
    for time, new in changes:
        points += [(time - 1, level), (time, new)]
        level = new
    return pwl(points)


def run(tmp_path, name, text):
    return read_named(run_deck(tmp_path, name, text), RUN_NAMES[name])


RUN_NAMES = {
    "pedestal": ["pedestal_mv", "refresh_pedestal_mv", "refresh_spike_mv", "output_v", "wide_lead_ns"],
    "conversion": ["tracked_p0", "tracked_m255", "tracked_p255", "held_p0", "held_m255", "held_p255"],
    "first_conversion": ["first_error_lsb", "second_from_ideal_lsb"],
}


# pedestal bench: writes at 300 and 600 ns, the wide gate stopping 23 ns before the narrow one,
# and a refresh at 900 ns on the narrow gate alone

def pedestal_deck(sign=1, wide=((304, 455), (604, 755)), narrow=((304, 478), (604, 778), (907, 978))):
    def at(mv):
        return LEVEL + sign * mv * 1e-3

    # o steps after each first stop, so a reading at the wrong edge shows
    o = steps(at(0), [(760, at(1.0)), (950, at(-0.4)), (990, at(2.0))])
    vout = steps(0.0, [(306, at(0)), (606, at(0.3)), (757, at(0.6)), (780, at(0.2)),
                       (909, at(0.7)), (980, at(-0.1))])
    return f"""pedestal stand-in
vvdd vdd 0 1.2
vo o 0 {o}
vvout vout 0 {vout}
vph ph 0 {gate(narrow)}
vphw phw 0 {gate(wide)}
ro o 0 1k
rvout vout 0 1k
rph ph 0 1k
rphw phw 0 1k
{control_block("benches/pedestal.sp")}
.end
"""


@pytest.mark.parametrize("sign", [1, -1])
def test_pedestal_reads_o_before_the_refresh_gate_stops(tmp_path, sign):
    figures = run(tmp_path, "pedestal", pedestal_deck(sign))
    # held +0.2 mV against o (-0.4 mV) before the narrow gate stops in the refresh, not against o
    # before the wide gate stops (+0.2 mV) or before the write's narrow gate stops (-0.8 mV)
    assert figures["pedestal_mv"] == pytest.approx(sign * 0.6, abs=1e-3)
    # held -0.1 mV against the same o
    assert figures["refresh_pedestal_mv"] == pytest.approx(sign * 0.3, abs=1e-3)
    # vout moves 0.5 mV past the held +0.2 mV on one side and 0.3 mV on the other
    assert figures["refresh_spike_mv"] == pytest.approx(0.5, abs=1e-3)
    assert figures["output_v"] == pytest.approx(LEVEL + sign * -0.4e-3, abs=1e-6)
    # the wide gate stops at 755 ns and the write's narrow gate at 778 ns
    assert figures["wide_lead_ns"] == pytest.approx(23.0, abs=0.1)


def test_pedestal_fails_without_the_wide_gate_or_the_refresh(tmp_path):
    with pytest.raises(MeasurementError):
        run(tmp_path, "pedestal", pedestal_deck(wide=((304, 455),)))
    with pytest.raises(MeasurementError):
        run(tmp_path, "pedestal", pedestal_deck(narrow=((304, 478), (604, 778))))


# the model's conversion deck: +0, +1, -255 and +255 loaded every 1 us from 0.5 us, each hold
# cycle 0.9 us after its load

LOADS = {"p0": 500, "p1": 1500, "m255": 2500, "p255": 3500}


def conversion_deck(tracked, held, wide=None):
    wide = wide if wide is not None else [(load + 904, load + 956) for load in LOADS.values()]
    changes = []
    for code, load in LOADS.items():
        changes += [(load + 900, tracked.get(code, LEVEL)), (load + 960, LEVEL + 5e-3)]
    vout = steps(0.0, [(load + 990, held.get(code, LEVEL)) for code, load in LOADS.items()])
    return f"""conversion stand-in
vvdd vdd 0 1.2
vvm vm 0 {LEVEL}
vvout vout 0 {vout}
rvout vout 0 1k
xdut standin
.subckt standin
vo o 0 {steps(LEVEL, changes)}
vphw phw 0 {gate(wide)}
ro o 0 1k
rphw phw 0 1k
.ends
{control_block("benches/model/conversion.sp")}
.end
"""


def test_model_pedestal_is_read_from_o_before_the_wide_gate_stops(tmp_path):
    tracked = {"p0": 0.5512, "m255": 0.2520, "p255": 0.8470}
    held = {"p0": 0.5509, "m255": 0.2524, "p255": 0.8466}
    figures = run(tmp_path, "conversion", conversion_deck(tracked, held))
    for code in tracked:
        assert figures[f"tracked_{code}"] == pytest.approx(tracked[code], abs=1e-7)
        assert figures[f"held_{code}"] == pytest.approx(held[code], abs=1e-7)


def test_model_conversion_fails_without_the_last_wide_gate(tmp_path):
    wide = [(load + 904, load + 956) for code, load in LOADS.items() if code != "p255"]
    with pytest.raises(MeasurementError):
        run(tmp_path, "conversion", conversion_deck({}, {}, wide))


# first_conversion: the code pins follow first_code, and the figures compare the two held outputs

def first_conversion_deck(code, first, second):
    deck = (ROOT / "benches" / "first_conversion.sp").read_text().splitlines()
    kept = [line for line in deck if re.match(r"(\.param|\.save|\.tran|\.meas)\b|[vr]code\d", line)]
    loads = "\n".join(f"rload{position} code{position} 0 1meg" for position in range(9))
    pins = "\n".join(f".meas tran pin{position} find v(code{position}) at=1u" for position in range(9))
    vout = steps(0.0, [(1000, first), (2500, second)])
    return f"""first_conversion stand-in
.param vdd=1.2
vvout vout 0 {vout}
rvout vout 0 1k
{loads}
{chr(10).join(kept)}
{pins}
.param first_code={code}
.end
"""


@pytest.mark.parametrize("code", [0, -255, 255, 127, -1, -170, 85])
def test_first_conversion_sets_the_code_pins_from_first_code(tmp_path, code):
    log = run_deck(tmp_path, "first_conversion", first_conversion_deck(code, 0.55, 0.55))
    pins = read_named(log, [f"pin{position}" for position in range(9)])
    magnitude = abs(code)
    for position in range(8):
        assert pins[f"pin{position}"] == pytest.approx(1.2 * ((magnitude >> position) & 1), abs=1e-3), position
    assert pins["pin8"] == pytest.approx(1.2 if code < 0 else 0.0, abs=1e-3)


@pytest.mark.parametrize("code, first_lsb, second_lsb", [(-255, 0.4, -0.3), (255, -0.4, 0.3), (0, 0.4, 1.5)])
def test_first_conversion_against_the_second_and_its_ideal_level(tmp_path, code, first_lsb, second_lsb):
    ideal = LEVEL + code * LSB
    second = ideal + second_lsb * LSB
    figures = run(tmp_path, "first_conversion", first_conversion_deck(code, second + first_lsb * LSB, second))
    assert figures["first_error_lsb"] == pytest.approx(first_lsb, abs=1e-4)
    assert figures["second_from_ideal_lsb"] == pytest.approx(second_lsb, abs=1e-4)


def test_first_conversion_fails_on_a_garbled_code(tmp_path):
    with pytest.raises(MeasurementError):
        run(tmp_path, "first_conversion", first_conversion_deck("minus", 0.55, 0.55))
