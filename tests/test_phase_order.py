import pytest

from wincyc import phase_order
from wincyc.phase_order import COLUMNS, MeasurementError

NS = 1e-9
HIGH = 1.2
EDGE = 0.1


def conversion_intervals(start, hold_open, up_bits=(), down_bits=()):
    """High intervals of each probe for one conversion that starts at start (ns)."""
    waves = {name: [] for name in COLUMNS}
    for cycle in range(10):
        edge = start + 100 * cycle
        waves["clk"].append((edge, edge + 50))
        waves["p1e"].append((edge + 3.5, edge + 50.1))
        waves["p1"].append((edge + 3.5, edge + 51.1))
        if cycle in up_bits:
            waves["selp"].append((edge + 3.5, edge + 51.1))
        else:
            waves["selm"].append((edge + 3.5, edge + 51.1))
        if cycle == 0:
            waves["pre"].append((edge + 53.5, edge + 100.1))
            waves["pr"].append((edge + 53.5, edge + 101.1))
        if 1 <= cycle <= 8:
            waves["p2e"].append((edge + 53.5, edge + 100.1))
            waves["p2"].append((edge + 53.5, edge + 101.1))
        if cycle in down_bits:
            waves["selp"].append((edge + 53.5, edge + 101.1))
        else:
            waves["selm"].append((edge + 53.5, edge + 101.1))
    waves["ph"].append((start + 905, start + hold_open))
    return waves


def merge(*parts):
    waves = {name: [] for name in COLUMNS}
    for part in parts:
        for name in COLUMNS:
            waves[name] += part[name]
    return waves


def write(path, waves, stop=2100):
    """PWL waves with 0.1 ns edges, sampled at every corner of every wave."""
    corners = {0.0, float(stop)}
    for intervals in waves.values():
        for rise, fall in intervals:
            corners |= {rise, rise + EDGE, fall, fall + EDGE}
    times = sorted(corners)

    def level(intervals, time):
        for rise, fall in intervals:
            if rise <= time <= fall + EDGE:
                if time < rise + EDGE:
                    return HIGH * (time - rise) / EDGE
                if time > fall:
                    return HIGH * (1 - (time - fall) / EDGE)
                return HIGH
        return 0.0

    lines = []
    for time in times:
        values = [level(sorted(waves[name]), time) for name in COLUMNS]
        lines.append(" ".join(f"{value:.9e}" for value in [time * NS] + values))
    path.write_text("\n".join(lines) + "\n")
    return path


def run(tmp_path, waves):
    return phase_order.figures(*phase_order.read_waves(write(tmp_path / "phases.txt", waves)))


def next_cycle():
    return {name: [] for name in COLUMNS} | {"clk": [(2000, 2050)], "p1e": [(2003.5, 2050.1)], "p1": [(2003.5, 2051.1)]}


def good():
    return merge(conversion_intervals(0, 978, up_bits=(2, 5)), conversion_intervals(1000, 981, down_bits=(1, 3)),
                 next_cycle())


def test_good_order_and_hold_opening(tmp_path):
    figures = run(tmp_path, good())
    assert figures["order_faults"] == 0
    assert figures["hold_open_min_ns"] == pytest.approx(978, abs=0.1)
    assert figures["hold_open_ns"] == pytest.approx(981, abs=0.1)
    assert figures["min_gap_ns"] == pytest.approx(2.4, abs=0.05)


def test_worst_opening_in_both_orders(tmp_path):
    swapped = merge(conversion_intervals(0, 981, up_bits=(2, 5)), conversion_intervals(1000, 978, down_bits=(1, 3)),
                    next_cycle())
    figures = run(tmp_path, swapped)
    assert figures["hold_open_min_ns"] == pytest.approx(978, abs=0.1)
    assert figures["hold_open_ns"] == pytest.approx(981, abs=0.1)


def test_late_phase_falls_before_early_one(tmp_path):
    waves = good()
    # p1 falls 0.5 ns before p1e in one cycle: Cx's output-side plate would open first
    waves["p1"][3] = (waves["p1"][3][0], waves["p1e"][3][1] - 0.5)
    figures = run(tmp_path, waves)
    assert figures["early_edges"] == 1
    assert figures["order_faults"] == 1


def test_reset_falls_before_early_reset(tmp_path):
    waves = good()
    waves["pr"][0] = (waves["pr"][0][0], waves["pre"][0][1] - 0.3)
    assert run(tmp_path, waves)["early_edges"] == 1


def test_hold_closes_before_phase_two_ends(tmp_path):
    waves = good()
    waves["ph"][0] = (899.5, 978)
    assert run(tmp_path, waves)["early_edges"] == 1


def test_overlap_is_counted(tmp_path):
    waves = good()
    waves["p2e"][2] = (waves["p1"][3][1] - 0.2, waves["p2e"][2][1])
    figures = run(tmp_path, waves)
    assert figures["overlaps"] == 1
    assert figures["min_gap_ns"] < 0


def test_late_opening_is_counted(tmp_path):
    waves = good()
    waves["ph"][1] = (1905, 2010)
    figures = run(tmp_path, waves)
    assert figures["late_openings"] == 1
    assert figures["hold_open_ns"] == pytest.approx(1010, abs=0.1)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        phase_order.read_waves(tmp_path / "phases.txt")


def test_garbled_line_fails(tmp_path):
    path = write(tmp_path / "phases.txt", good())
    path.write_text(path.read_text() + "1e-6 0.5 oops\n")
    with pytest.raises(MeasurementError):
        phase_order.read_waves(path)


def test_short_row_fails(tmp_path):
    path = tmp_path / "phases.txt"
    path.write_text("0 0 0 0\n1e-9 0 0 0\n")
    with pytest.raises(MeasurementError):
        phase_order.read_waves(path)


def test_missing_phase_fails(tmp_path):
    waves = good()
    waves["pre"] = []
    with pytest.raises(MeasurementError):
        run(tmp_path, waves)


def test_main_prints_nothing_without_data(tmp_path, capsys):
    assert phase_order.main([str(tmp_path)]) == 1
    assert "order_faults" not in capsys.readouterr().out
