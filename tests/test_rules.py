import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "rules.py"

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL5, TOPMETAL2 = (8, 0), (67, 0), (134, 0)


def write(path, shapes, top_cells=1):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    for index in range(1, top_cells):
        layout.create_cell(f"other{index}")
    layout.write(str(path))
    return path


def run(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)


def count(path):
    result = run(path)
    assert result.returncode == 0, result.stderr
    match = re.fullmatch(r"violations = (\d+)\n", result.stdout)
    assert match, result.stdout
    return int(match[1]), result.stderr


def tie(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03))]


def test_n_plus_strip_with_only_its_near_end_near_a_tie(tmp_path):
    # the near end is 4 um from the tie and the far end 39 um, so the part beyond 21 um is flagged
    path = write(tmp_path / "strip.gds", tie(0, 0, 1, 1) + [(ACTIV, (5, 0, 40, 1))])
    violations, places = count(path)
    assert violations == 1
    left, bottom, right, top = map(float, re.search(r"LU.b at \(([-\d.]+), ([-\d.]+); ([-\d.]+), ([-\d.]+)\)",
                                                    places).groups())
    assert left == pytest.approx(21.0, abs=0.05)
    assert right == pytest.approx(40.0, abs=1e-6)


def test_strip_mirrored_is_flagged_the_same(tmp_path):
    path = write(tmp_path / "mirrored.gds", tie(39, 0, 40, 1) + [(ACTIV, (0, 0, 35, 1))])
    violations, places = count(path)
    assert violations == 1
    assert "LU.b at (0.000" in places


def test_tie_reach_is_twenty_microns(tmp_path):
    inside = write(tmp_path / "inside.gds", tie(0, 0, 1, 1) + [(ACTIV, (5, 0, 20.5, 1))])
    outside = write(tmp_path / "outside.gds", tie(0, 0, 1, 1) + [(ACTIV, (5, 0, 21.5, 1))])
    assert count(inside)[0] == 0
    assert count(outside)[0] == 1


def test_tie_reach_is_a_radius_not_a_square(tmp_path):
    # 15 um across and 15 um up is 21.2 um away, inside a 20 um square but outside the circle
    path = write(tmp_path / "diagonal.gds", tie(0, 0, 1, 1) + [(ACTIV, (16, 16, 16.5, 16.5))])
    assert count(path)[0] == 1


def test_n_plus_in_a_well_and_p_plus_are_not_counted(tmp_path):
    shapes = [(ACTIV, (50, 0, 60, 1)), (NWELL, (49, -1, 61, 2)), (ACTIV, (0, 0, 10, 1)), (PSD, (-1, -1, 11, 2))]
    assert count(write(tmp_path / "wells.gds", shapes))[0] == 0


def test_clean_layout_has_no_violation(tmp_path):
    shapes = tie(0, 0, 1, 1) + [(ACTIV, (3, 0, 15, 1)), (METAL5, (0, 10, 14, 24)), (METAL5, (14.6, 10, 28.6, 24))]
    assert count(write(tmp_path / "clean.gds", shapes)) == (0, "")


@pytest.mark.parametrize("gap, expected", [(0.5, 1), (0.6, 0)])
def test_wide_metal5_plates(tmp_path, gap, expected):
    path = write(tmp_path / "plates.gds", [(METAL5, (0, 0, 14, 14)), (METAL5, (14 + gap, 0, 28 + gap, 14))])
    assert count(path)[0] == expected


def test_a_wide_plate_against_a_narrow_line_in_both_orders(tmp_path):
    # a 0.3 um line 0.4 um from a 14 um plate over 14 um of run
    left = write(tmp_path / "left.gds", [(METAL5, (0, 0, 14, 14)), (METAL5, (14.4, 0, 14.7, 14))])
    right = write(tmp_path / "right.gds", [(METAL5, (0, 0, 0.3, 14)), (METAL5, (0.7, 0, 14.7, 14))])
    assert count(left)[0] == 1
    assert count(right)[0] == 1


def test_wide_line_rule_of_thin_metals(tmp_path):
    # 0.5 um lines are wide on metal5 (over 0.39 um), so 0.22 um over a 2 um run is short of 0.24 um
    close = write(tmp_path / "close.gds", [(METAL5, (0, 0, 0.5, 2)), (METAL5, (0.72, 0, 1.22, 2))])
    apart = write(tmp_path / "apart.gds", [(METAL5, (0, 0, 0.5, 2)), (METAL5, (0.75, 0, 1.25, 2))])
    short_run = write(tmp_path / "short.gds", [(METAL5, (0, 0, 0.5, 2)), (METAL5, (0.72, 1.2, 1.22, 3.2))])
    narrow = write(tmp_path / "narrow.gds", [(METAL5, (0, 0, 0.35, 2)), (METAL5, (0.57, 0, 0.92, 2))])
    assert count(close)[0] == 1
    assert count(apart)[0] == 0
    assert count(short_run)[0] == 0
    assert count(narrow)[0] == 0


def test_metal1_is_wide_above_three_tenths(tmp_path):
    wide = write(tmp_path / "m1wide.gds", [(METAL1, (0, 0, 0.35, 2)), (METAL1, (0.55, 0, 0.9, 2))])
    narrow = write(tmp_path / "m1narrow.gds", [(METAL1, (0, 0, 0.3, 2)), (METAL1, (0.5, 0, 0.8, 2))])
    assert count(wide)[0] == 1
    assert count(narrow)[0] == 0


def test_topmetal2_needs_five_microns_beside_wide_long_lines(tmp_path):
    close = write(tmp_path / "tm2close.gds", [(TOPMETAL2, (0, 0, 6, 60)), (TOPMETAL2, (10, 0, 16, 60))])
    apart = write(tmp_path / "tm2apart.gds", [(TOPMETAL2, (0, 0, 6, 60)), (TOPMETAL2, (11, 0, 17, 60))])
    short_run = write(tmp_path / "tm2short.gds", [(TOPMETAL2, (0, 0, 6, 40)), (TOPMETAL2, (10, 0, 16, 40))])
    assert count(close)[0] == 1
    assert count(apart)[0] == 0
    assert count(short_run)[0] == 0


def test_violations_of_several_rules_add_up(tmp_path):
    shapes = tie(0, 0, 1, 1) + [(ACTIV, (5, 0, 40, 1)), (METAL5, (0, 10, 14, 24)), (METAL5, (14.5, 10, 28.5, 24))]
    assert count(write(tmp_path / "both.gds", shapes))[0] == 2


def test_missing_layout_fails_without_a_figure(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "violations" not in result.stdout


def test_garbled_layout_fails_without_a_figure(tmp_path):
    good = write(tmp_path / "good.gds", tie(0, 0, 1, 1))
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(good.read_bytes()[:40] + b"\xff" * 64)
    for path in (garbled, tmp_path / "text.gds"):
        if path.suffix and not path.exists():
            path.write_text("not a layout\n")
        result = run(path)
        assert result.returncode != 0
        assert "violations" not in result.stdout


def test_several_top_cells_fail_without_a_figure(tmp_path):
    result = run(write(tmp_path / "two.gds", tie(0, 0, 1, 1), top_cells=2))
    assert result.returncode != 0
    assert "violations" not in result.stdout


# measurements of the drawn blocks' own benches, run on stand-in cells of known value

BENCHES = Path(__file__).resolve().parents[1] / "benches"
REFERENCES = ".param vdd=1.2 vm=0.55 vmp=0.85 vsum=0.35\n"
CORE_PORTS = "vdd vss vm vmp vsum s o p1 p1b p2 p2b p1e p1eb p2e p2eb pr prb pre preb selp selpb selm selmb"


def switch(name, a, b, gate):
    return f"b{name} {a} {b} i=v({a},{b})*(v({gate},vss) > 0.6 ? 1 : 1e-12)\n"


def simulate(tmp_path, bench, cells):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    title, body = (BENCHES / bench).read_text().split("\n", 1)
    deck = tmp_path / bench
    deck.write_text(f"{title}\n{REFERENCES}{cells}\n{body}")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    return {match[1]: float(match[2]) for match in re.finditer(r"^(\w+) = (\S+)$", result.stdout, re.M)}


def ratio_core(cx, cy):
    lines = f".subckt wincyc_core {CORE_PORTS}\n"
    if cy:
        lines += f"cy s y {cy}\nry y o 1\n"
    lines += f"cx xs xo {cx}\n"
    lines += switch("xs", "xs", "s", "p2e") + switch("xv", "xs", "vsum", "p1e")
    lines += switch("xo", "xo", "o", "p2") + switch("xm", "xo", "vm", "p1")
    return lines + ".ends\n"


def test_core_ratio_known_answer_in_both_orders(tmp_path):
    larger_cx = simulate(tmp_path, "core_ratio.sp", ratio_core("1.1p", "1p"))
    larger_cy = simulate(tmp_path, "core_ratio.sp", ratio_core("1p", "1.1p"))
    assert larger_cx["cx_ff"] == pytest.approx(1100, abs=0.5)
    assert larger_cx["cy_ff"] == pytest.approx(1000, abs=0.5)
    assert larger_cx["cx_cy_error_pct"] == pytest.approx(10.0, abs=0.05)
    assert larger_cy["cx_cy_error_pct"] == pytest.approx(100 / 11, abs=0.05)


def test_core_ratio_of_equal_capacitors_is_zero(tmp_path):
    figures = simulate(tmp_path, "core_ratio.sp", ratio_core("1p", "1p"))
    assert figures["cx_cy_error_pct"] == pytest.approx(0, abs=0.01)


def test_core_with_an_open_plate_gives_no_ratio(tmp_path):
    assert "cx_cy_error_pct" not in simulate(tmp_path, "core_ratio.sp", ratio_core("1p", None))
    assert "cx_cy_error_pct" not in simulate(tmp_path, "core_ratio.sp", ratio_core("1f", "1p"))


# two-pole amplifier: gain 1000, poles at 100 kHz and 100 MHz
POLES_HZ = (1e5, 1e8)


def margin_cells(gain=1000.0, reset_beta_half=False, summing_pf=0.111):
    first_c = 1 / (2 * math.pi * POLES_HZ[0] * 1e6)
    second_c = 1 / (2 * math.pi * POLES_HZ[1] * 1e3)
    cells = ".subckt sg13_lv_pmos d g s b w=1u l=1u ng=1 as=0 ad=0 ps=0 pd=0\nrchannel s d 10k\n.ends\n"
    cells += (".subckt wincyc_amp vdd vss pb inp inn o\n"
              f"g1 vss first inp inn {gain / 1e6}\nr1 first vss 1meg\nc1 first vss {first_c}\n"
              f"e2 second vss first vss 1\nr2 second third 1k\nc2 third vss {second_c}\ne3 o vss third vss 1\n"
              "rtail tail vss 1meg\nrdiode diode vss 1meg\nrcascode cascode vss 1meg\n.ends\n")
    cells += f".subckt wincyc_core {CORE_PORTS}\ncy s o 1p\ncs s vss {summing_pf}p\nry y vss 1meg\n"
    cells += switch("short", "s", "o", "pre")
    if reset_beta_half:
        cells += switch("divider", "s", "vss", "pre")
    return cells + ".ends\n"


def expected_margin(beta, gain=1000.0):
    low, high = 1.0, 1e11
    for _ in range(200):
        middle = math.sqrt(low * high)
        magnitude = gain * beta / math.prod(math.hypot(1, middle / pole) for pole in POLES_HZ)
        low, high = (middle, high) if magnitude > 1 else (low, middle)
    return 180 - sum(math.degrees(math.atan(low / pole)) for pole in POLES_HZ)


def test_amp_margin_is_the_reset_loop_when_it_is_worse(tmp_path):
    figures = simulate(tmp_path, "amp_margin.sp", margin_cells())
    assert figures["reset_margin_deg"] == pytest.approx(expected_margin(1.0), abs=0.5)
    assert figures["hold_margin_deg"] == pytest.approx(expected_margin(1 / 1.111), abs=0.5)
    assert figures["phase_margin_deg"] == pytest.approx(figures["reset_margin_deg"], abs=1e-6)
    assert figures["bias_current_ua"] == pytest.approx(20, abs=0.01)


def test_amp_margin_is_the_hold_loop_when_it_is_worse(tmp_path):
    figures = simulate(tmp_path, "amp_margin.sp", margin_cells(reset_beta_half=True, summing_pf=0.001))
    assert figures["reset_margin_deg"] == pytest.approx(expected_margin(0.5), abs=0.5)
    assert figures["phase_margin_deg"] == pytest.approx(expected_margin(1 / 1.001), abs=0.5)
    assert figures["phase_margin_deg"] == pytest.approx(figures["hold_margin_deg"], abs=1e-6)


def test_amplifier_without_gain_gives_no_margin(tmp_path):
    assert "phase_margin_deg" not in simulate(tmp_path, "amp_margin.sp", margin_cells(gain=1e-3))
