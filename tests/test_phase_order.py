import pytest

from wincyc import phase_order
from wincyc.phase_order import COLUMNS, MeasurementError

NS = 1e-9
HIGH = 1.2
EDGE = 0.1


def conversion_intervals(start, hold_open, up_bits=(), down_bits=(), written=True):
    """High intervals of each probe for one conversion that starts at start (ns), written or a refresh."""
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
    if written:
        waves["ph"].append((start + 905, start + hold_open))
        waves["phw"].append((start + 905, start + 956))
    else:
        # the narrow gate alone, from phase 2 of the hold cycle
        waves["ph"].append((start + 956, start + hold_open))
    return waves


def merge(*parts):
    waves = {name: [] for name in COLUMNS}
    for part in parts:
        for name in COLUMNS:
            waves[name] += part[name]
    return waves


def write(path, waves, stop=3100):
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


def enable(cycles, last=31):
    """PWL points of an enable that is high through the given cycles, moving 0.5 ns after each cycle's edge."""
    points = [f"0 {HIGH if 0 in cycles else 0}"]
    for cycle in range(1, last):
        before, after = (HIGH if cycle - 1 in cycles else 0), (HIGH if cycle in cycles else 0)
        points.append(f"{{edge({cycle})}} {before} {{edge({cycle})+0.5n}} {after}")
    return points


def deck(reset=(0, 10, 20), bits=tuple(range(1, 9)) + tuple(range(11, 19)) + tuple(range(21, 29)), hold=(9, 19, 29),
         busy=tuple(range(20)), stop="3100n"):
    """A stimulus in the form of benches/phases.sp for the waves of good(): clk rises at 0 and every 100 ns."""
    bit_points = enable(bits)
    return f"""test phases

.param period=100n
.func edge(c) {{c*period}}
vsupply vdd 0 pwl(0 0 20n {{vdd}})
vclk clk_drive 0 pulse(0 {{vdd}} 0 0.1n 0.1n {{period/2 - 0.1n}} {{period}})
vrst rst_cycle 0 pwl({" ".join(enable(reset))})
* a continuation line, as in the bench
vbit bit_cycle 0 pwl({" ".join(bit_points[:10])}
+ {" ".join(bit_points[10:])})
vhold hold_cycle 0 pwl({" ".join(enable(hold))})
vbusy busy 0 pwl({" ".join(enable(busy))})
.control
tran 0.5n {stop} uic
.endc
.end
"""


def run(tmp_path, waves, stimulus=None):
    expected = phase_order.expected_windows(stimulus or deck())
    return phase_order.figures(*phase_order.read_waves(write(tmp_path / "phases.txt", waves)), *expected)


def next_cycle():
    return {name: [] for name in COLUMNS} | {"clk": [(3000, 3050)], "p1e": [(3003.5, 3050.1)], "p1": [(3003.5, 3051.1)]}


def good(refresh_open=979.5):
    """Two written conversions and a refresh of the second."""
    return merge(conversion_intervals(0, 978, up_bits=(2, 5)), conversion_intervals(1000, 981, down_bits=(1, 3)),
                 conversion_intervals(2000, refresh_open, down_bits=(1, 3), written=False), next_cycle())


def test_good_order_and_hold_opening(tmp_path):
    figures = run(tmp_path, good())
    assert figures["order_faults"] == 0
    assert figures["early_edges"] == figures["late_openings"] == figures["window_faults"] == 0
    assert figures["hold_open_min_ns"] == pytest.approx(978, abs=0.1)
    assert figures["hold_open_ns"] == pytest.approx(981, abs=0.1)
    assert figures["min_gap_ns"] == pytest.approx(2.4, abs=0.05)


def test_worst_opening_in_both_orders(tmp_path):
    swapped = merge(conversion_intervals(0, 981, up_bits=(2, 5)), conversion_intervals(1000, 978, down_bits=(1, 3)),
                    conversion_intervals(2000, 979.5, down_bits=(1, 3), written=False), next_cycle())
    figures = run(tmp_path, swapped)
    assert figures["hold_open_min_ns"] == pytest.approx(978, abs=0.1)
    assert figures["hold_open_ns"] == pytest.approx(981, abs=0.1)


def test_refresh_opening_is_read(tmp_path):
    assert run(tmp_path, good(refresh_open=985))["hold_open_ns"] == pytest.approx(985, abs=0.1)
    assert run(tmp_path, good(refresh_open=975))["hold_open_min_ns"] == pytest.approx(975, abs=0.1)


def test_phase_one_falling_12_ns_early_is_counted(tmp_path):
    waves = good()
    waves["p1"][3] = (waves["p1"][3][0], waves["p1e"][3][1] - 12)
    figures = run(tmp_path, waves)
    assert figures["early_edges"] == 1
    assert figures["order_faults"] == 1


def test_select_falling_12_ns_before_phase_two_ends_is_counted(tmp_path):
    waves = good()
    # the minus select of cycle 2, phase 2, in the first conversion
    index = waves["selm"].index((253.5, 301.1))
    waves["selm"][index] = (253.5, 300.1 - 12)
    assert run(tmp_path, waves)["early_edges"] == 1


def test_hold_closing_12_ns_before_phase_two_ends_is_counted(tmp_path):
    waves = good()
    waves["ph"][1] = (1888, 1981)
    assert run(tmp_path, waves)["early_edges"] == 1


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


def test_wide_gate_closing_12_ns_before_phase_two_ends_is_counted(tmp_path):
    waves = good()
    waves["phw"][1] = (1888, 1956)
    figures = run(tmp_path, waves)
    assert figures["early_edges"] == 1
    assert figures["order_faults"] == 1


def test_wide_gate_window_before_phase_two_ends_is_counted(tmp_path):
    waves = good()
    # the whole window in phase 2 of the last bit cycle, and none in the hold cycle
    waves["phw"][0] = (860, 895)
    figures = run(tmp_path, waves)
    assert figures["early_edges"] == 1
    assert figures["window_faults"] == 2
    assert figures["order_faults"] == 3


def test_wide_gate_opening_after_the_next_phase_one_is_counted(tmp_path):
    waves = good()
    waves["phw"][1] = (1905, 2006)
    figures = run(tmp_path, waves)
    assert figures["late_openings"] == 1
    assert figures["order_faults"] == 1


def test_wide_gate_window_in_a_refresh_is_counted(tmp_path):
    waves = good()
    waves["phw"].append((2905, 2956))
    figures = run(tmp_path, waves)
    assert figures["window_faults"] == 1
    assert figures["order_faults"] == 1


def test_missing_refresh_hold_window_is_counted(tmp_path):
    waves = good()
    del waves["ph"][2]
    figures = run(tmp_path, waves)
    assert figures["window_faults"] == 1
    assert figures["order_faults"] == 1


def test_missing_written_hold_windows_are_counted(tmp_path):
    waves = good()
    del waves["ph"][1]
    del waves["phw"][0]
    figures = run(tmp_path, waves)
    assert figures["window_faults"] == 2
    assert figures["order_faults"] == 2


def test_split_wide_gate_window_is_counted(tmp_path):
    waves = good()
    waves["phw"][0:1] = [(905, 920), (925, 956)]
    assert run(tmp_path, waves)["window_faults"] == 1


def test_hold_gate_that_never_closes_fails(tmp_path):
    waves = good()
    waves["ph"] = []
    with pytest.raises(MeasurementError, match="never closes"):
        run(tmp_path, waves)


def test_missing_bit_window_fails(tmp_path):
    waves = good()
    del waves["p2e"][5]
    with pytest.raises(MeasurementError, match="p2e has 23 of 24"):
        run(tmp_path, waves)


def test_window_the_stimulus_leaves_closed_fails(tmp_path):
    waves = good()
    # phase 2 of the first hold cycle carries no bit
    waves["p2e"].append((953.5, 1000.1))
    with pytest.raises(MeasurementError, match="where the stimulus opens no window"):
        run(tmp_path, waves)


def test_split_window_fails(tmp_path):
    waves = good()
    start, end = waves["pre"][0]
    waves["pre"][0:1] = [(start, start + 20), (start + 25, end)]
    with pytest.raises(MeasurementError, match="opens twice"):
        run(tmp_path, waves)


def test_stimulus_with_a_fourth_hold_counts_the_missing_window(tmp_path):
    assert run(tmp_path, good(), deck(hold=(9, 19, 25, 29)))["window_faults"] == 1


def test_stimulus_busy_through_the_refresh_expects_a_wide_gate_window(tmp_path):
    figures = run(tmp_path, good(), deck(busy=tuple(range(30))))
    assert figures["window_faults"] == 1
    assert figures["order_faults"] == 1


def test_window_cut_by_the_stop_is_allowed_and_not_required(tmp_path):
    # a stop 30 ns after the last clk edge leaves that phase 1 short of its half period
    expected, period = phase_order.expected_windows(deck(stop="2030n"))
    allowed, required = expected["p1e"]
    assert len(allowed) == 21 and len(required) == 20
    assert period == pytest.approx(100 * NS)

    # a hold gate's window spans its whole cycle
    expected, _ = phase_order.expected_windows(deck(stop="1950n"))
    allowed, required = expected["ph"]
    assert allowed == [pytest.approx(900 * NS), pytest.approx(1900 * NS)]
    assert required == [pytest.approx(900 * NS)]


def test_bench_stimulus_gives_its_windows():
    # signoff's header sets the sequencer delay after the title line
    title, body = phase_order.DECK.read_text().split("\n", 1)
    expected, period = phase_order.expected_windows(f"{title}\n.param seqdelay=5n\n{body}")
    counts = {name: (len(allowed), len(required)) for name, (allowed, required) in expected.items()}
    # bits run in cycles 2 to 9, 12 to 19 and 22 to 29, and the stop cuts the phase 1 of cycle 31 short
    # resets are in cycles 1, 11, 21 and 31, holds in 10, 20 and 30, and busy is low in 11 to 20
    assert counts["p1e"] == counts["clk"] == (31, 30)
    assert counts["p2e"] == counts["p2"] == (24, 24)
    assert counts["pre"] == counts["pr"] == (3, 3)
    assert expected["ph"][1] == [pytest.approx(999.5 * NS), pytest.approx(1999.5 * NS), pytest.approx(2999.5 * NS)]
    assert expected["phw"][1] == [pytest.approx(999.5 * NS), pytest.approx(2999.5 * NS)]
    assert period == pytest.approx(100 * NS)


def test_expressions_follow_spice_scales():
    functions = {"edge": (["c"], "c*period + seqdelay")}
    params = {"period": 1e-7, "seqdelay": 5e-9}
    assert phase_order.evaluate("{edge(3)+0.5n}", params, functions) == pytest.approx(305.5e-9)
    assert phase_order.evaluate("2.45u", params, functions) == pytest.approx(2.45e-6)
    assert phase_order.evaluate("1meg", params, functions) == pytest.approx(1e6)
    assert phase_order.evaluate("{-period/2}", params, functions) == pytest.approx(-50e-9)


@pytest.mark.parametrize("text", ["{edge(1}", "{unknown + 1}", "{period**2}", "{__import__('os')}", "{edge(1, 2)}"])
def test_garbled_expression_fails(text):
    with pytest.raises(MeasurementError):
        phase_order.evaluate(text, {"period": 1e-7}, {"edge": (["c"], "c*period")})


def test_missing_deck_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        phase_order.read_deck(tmp_path / "phases.sp")


@pytest.mark.parametrize("change", [
    ("tran 0.5n 3100n uic", ""),
    ("vclk clk_drive 0 pulse(", "vclk clk_drive 0 sin("),
    ("vhold hold_cycle", "* vhold hold_cycle"),
    ("vbusy busy", "* vbusy busy"),
    (".func edge(c) {c*period}", ".func edge(c) {c*period"),
    ("{edge(3)+0.5n}", "{edge(3)+oops}"),
])
def test_garbled_deck_fails(change):
    with pytest.raises(MeasurementError):
        phase_order.expected_windows(deck().replace(*change))


def test_main_reads_waves_and_deck(tmp_path, capsys):
    write(tmp_path / "phases.txt", good())
    (tmp_path / "phases.sp").write_text(deck())
    assert phase_order.main([str(tmp_path)], deck=tmp_path / "phases.sp") == 0
    assert "order_faults = 0" in capsys.readouterr().out
    assert phase_order.main([str(tmp_path)], deck=tmp_path / "absent.sp") == 1
    assert "order_faults" not in capsys.readouterr().out


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        phase_order.read_waves(tmp_path / "phases.txt")


def test_garbled_line_fails(tmp_path):
    path = write(tmp_path / "phases.txt", good())
    path.write_text(path.read_text() + "1e-6 0.5 oops\n")
    with pytest.raises(MeasurementError):
        phase_order.read_waves(path)


def test_waves_without_the_wide_gate_fail(tmp_path):
    path = write(tmp_path / "phases.txt", good())
    path.write_text("\n".join(line.rsplit(" ", 1)[0] for line in path.read_text().splitlines()) + "\n")
    with pytest.raises(MeasurementError, match="expected 12"):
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
