import pytest

from wincyc import benches, drift, measure, post, stimulus
from wincyc.levels import LSB, SPAN, VM, ideal


def sixteen(errors_lsb=None, offset=0.0):
    codes = [(sign, magnitude) for magnitude in (0, 1, 2, 63, 64, 127, 128, 255) for sign in (0, 1)]
    errors_lsb = errors_lsb or {}
    return {code: ideal(*code) + offset + errors_lsb.get(code, 0.0) * LSB for code in codes}


def test_ideal_outputs_have_no_error():
    figures = measure.static_figures(sixteen())
    assert figures["max_error_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["gain_error_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["offset_mv"] == pytest.approx(0, abs=1e-9)


def test_one_code_off_by_a_known_amount():
    figures = measure.static_figures(sixteen({(0, 128): 1.0}))
    assert figures["max_error_lsb"] == pytest.approx(1.0, rel=1e-6)
    assert figures["worst_code"] == (0, 128)
    assert figures["errors"][(0, 128)] > 0


def test_the_larger_error_wins_in_both_orders():
    one = measure.static_figures(sixteen({(0, 63): 0.8, (1, 64): -1.3}))
    other = measure.static_figures(sixteen({(0, 63): -1.3, (1, 64): 0.8}))
    assert one["max_error_lsb"] == pytest.approx(1.3, rel=1e-6) and one["worst_code"] == (1, 64)
    assert other["max_error_lsb"] == pytest.approx(1.3, rel=1e-6) and other["worst_code"] == (0, 63)


def test_offset_moves_every_code_and_shows_in_mirror_error():
    figures = measure.static_figures(sixteen(offset=3e-3))
    assert figures["offset_mv"] == pytest.approx(3.0, rel=1e-6)
    assert figures["mirror_error_lsb"] == pytest.approx(6e-3 / LSB, rel=1e-6)
    assert figures["max_error_lsb"] == pytest.approx(0, abs=1e-9)


def test_gain_error_is_signed_and_in_nominal_lsb():
    held = {code: VM + (value - VM) * 1.005 for code, value in sixteen().items()}
    assert measure.static_figures(held)["gain_error_lsb"] == pytest.approx(0.005 * SPAN / LSB, rel=1e-6)


def test_swapped_direction_has_no_value():
    held = {code: 2 * VM - value for code, value in sixteen().items()}
    with pytest.raises(measure.MeasurementError, match="span"):
        measure.static_figures(held)


def test_half_or_stuck_span_has_no_value():
    half = {code: VM + (value - VM) / 2 for code, value in sixteen().items()}
    stuck = dict.fromkeys(sixteen(), 0.61)
    for held in (half, stuck):
        with pytest.raises(measure.MeasurementError):
            measure.static_figures(held)


def test_span_just_inside_and_outside_one_percent():
    assert measure.check_span({(0, 255): VM + 0.995 * SPAN / 2, (1, 255): VM - 0.995 * SPAN / 2}) > 0
    with pytest.raises(measure.MeasurementError):
        measure.check_span({(0, 255): VM + 0.985 * SPAN / 2, (1, 255): VM - 0.985 * SPAN / 2})


def test_missing_full_scale_or_zero_has_no_value():
    held = sixteen()
    del held[(1, 255)]
    with pytest.raises(measure.MeasurementError):
        measure.static_figures(held)
    held = sixteen()
    del held[(1, 0)]
    with pytest.raises(measure.MeasurementError):
        measure.static_figures(held)


def test_read_held_takes_both_signs_and_refuses_garbled_lines():
    held = measure.read_held("v_p12 = 5.6e-01\nv_m0 = 0.55\nother = 3\n")
    assert held == {(0, 12): 0.56, (1, 0): 0.55}
    with pytest.raises(measure.MeasurementError):
        measure.read_held("v_p12 = abc\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_held("v_p12 = 0.5\nv_p12 = 0.6\n")
    with pytest.raises(ValueError):
        measure.read_held("v_p300 = 0.5\n")


def test_window_error_known_answer_and_bounds():
    times = [0, 1, 2, 3, 4]
    values = [0.0, 0.2, 0.5, 0.45, 0.5]
    assert measure.window_error(times, values, 1.5, 4, 0.5) == pytest.approx(0.15)
    assert measure.window_error(times, values, 2, 4, 0.5) == pytest.approx(0.05)
    with pytest.raises(measure.MeasurementError):
        measure.window_error(times, values, 3, 5, 0.5)
    with pytest.raises(measure.MeasurementError):
        measure.window_error(times, values, 3, 3, 0.5)


def test_edges_tell_rising_from_falling():
    times = [0, 1, 2, 3, 4]
    values = [0, 1, 1, 0, 0]
    assert measure.edges(times, values, 0.5, rising=True) == [pytest.approx(0.5)]
    assert measure.edges(times, values, 0.5, rising=False) == [pytest.approx(2.5)]


def test_edges_follow_a_level_that_moves():
    times = [0, 1, 2, 3]
    values = [0.0, 1.0, 1.0, 0.0]
    levels = [0.5, 0.5, 1.2, 1.2]
    assert measure.edges(times, values, levels, rising=True) == [pytest.approx(0.5)]
    assert measure.edges(times, values, levels, rising=False) == [pytest.approx(1 + 0.5 / 0.7)]
    assert measure.edges(times, values, 0.5, rising=False) == [pytest.approx(2.5)]


def test_hold_gate_pairs_a_closing_with_the_opening_after_it():
    closings, openings = [905e-9, 1905e-9], [975e-9, 1975e-9]
    assert measure.hold_gate(closings, openings, 850e-9, 1000e-9) == (905e-9, 975e-9)
    assert measure.hold_gate(closings, openings, 1000e-9, 2000e-9) == (1905e-9, 1975e-9)
    with pytest.raises(measure.MeasurementError, match="no hold gate closing"):
        measure.hold_gate(closings, openings, 950e-9, 1800e-9)
    with pytest.raises(measure.MeasurementError, match="never opens"):
        measure.hold_gate(closings, openings[:1], 1000e-9, 2000e-9)


def test_spread_in_both_orders_and_of_one_value():
    assert measure.spread([0.2, 0.5, 0.3]) == pytest.approx(0.3)
    assert measure.spread([0.5, 0.2]) == measure.spread([0.2, 0.5])
    with pytest.raises(measure.MeasurementError):
        measure.spread([0.2])


def test_read_table_refuses_bad_input(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" 0 0.1 0.2\n 1e-9 0.3 0.4\n")
    assert measure.read_table(good, 2) == [[0, 0.1, 0.2], [1e-9, 0.3, 0.4]]
    bad = tmp_path / "bad.txt"
    bad.write_text(" 0 0.1 0.2\n 1e-9 nanx 0.4\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_table(bad, 2)
    short = tmp_path / "short.txt"
    short.write_text(" 0 0.1\n 1e-9 0.3\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_table(short, 2)
    with pytest.raises(measure.MeasurementError):
        measure.read_table(tmp_path / "absent.txt", 2)


@pytest.mark.parametrize("word", ["nan", "inf", "-inf", "NaN", "Infinity"])
def test_read_table_refuses_a_sample_that_is_not_finite(tmp_path, word):
    path = tmp_path / "vout.txt"
    rows = [[0, 0.5], [1, 0.5], [2, word], [3, 0.5], [4, 0.5]]
    path.write_text("".join(f"{time} {value}\n" for time, value in rows))
    with pytest.raises(measure.MeasurementError, match="not finite"):
        measure.read_table(path, 1)


def test_read_table_refuses_a_time_that_is_not_finite(tmp_path):
    path = tmp_path / "vout.txt"
    path.write_text("0 0.5\nnan 0.5\n2 0.5\n")
    with pytest.raises(measure.MeasurementError, match="not finite"):
        measure.read_table(path, 1)


# figures of the whole-circuit benches from waveforms with known answers

def write_waves(folder, stop, events, probes=None, start_level=0.55, vdd=1.2, wide_lead=0.0):
    """vout.txt with a 1 ns step: events are (closing, opening, tracked, held) of each hold window.

    vout holds start_level, takes the tracked level while a gate is closed and the held level once
    it opens. ph is high from closing to opening; phw, the wide gate, closes wide_lead earlier and
    opens 20 ns before ph. probes map a name to a function of time, written between phw and vdd.
    """
    probes = probes or {}
    rows, time, step = [], 0.0, 1e-9
    while time <= stop + step / 2:
        value, gate, wide = start_level, 0.0, 0.0
        for closing, opening, tracked, held in events:
            if closing - wide_lead <= time < opening:
                value = tracked
                gate = vdd if time >= closing else 0.0
                wide = vdd if time < opening - 20e-9 else 0.0
            elif time >= opening:
                value = held
        extra = " ".join(f"{probe(time):.9f}" for probe in probes.values())
        rows.append(f"{time:.12e} {value:.9f} {gate} {wide} {extra} {vdd}".replace("  ", " "))
        time += step
    (folder / "vout.txt").write_text("\n".join(rows) + "\n")


def gates(schedule, values):
    """Hold windows at 9 periods plus 5 ns and 9.5 periods plus 25 ns after each load."""
    events = []
    for conversion, (tracked, held) in zip(schedule.conversions, values):
        closing = conversion.load + 9 * conversion.period + 5e-9
        events.append((closing, conversion.load + 9.5 * conversion.period + 25e-9, tracked, held))
    return events


def printed(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)}


SETTLE = benches.SCHEDULES["settle"]
SUMMING = {"s": lambda time: 0.35}


def slot_events(stop=SETTLE.stop, moves=None, tracking=None, held=None):
    """Hold windows of every settle slot whose gate opens before stop, writes and refreshes alike.

    held (slot: LSB) moves a write's level and so its refreshes, as a history would; moves (slot:
    LSB) moves a write's held level alone, which its first refresh takes back; tracking (slot: LSB)
    moves a write's tracked level.
    """
    moves, tracking, held = moves or {}, tracking or {}, held or {}
    events, level, slot = [], None, 0
    while stimulus.FIRST_LOAD + slot * benches.SLOT + 975e-9 < stop:
        closing = stimulus.FIRST_LOAD + slot * benches.SLOT + 905e-9
        code = benches.SETTLE_SLOTS[slot] if slot < len(benches.SETTLE_SLOTS) else None
        if code is None:
            events.append((closing, closing + 70e-9, level, level))
        else:
            level = ideal(*code) + held.get(slot, 0.0) * LSB
            events.append((closing, closing + 70e-9, level + tracking.get(slot, 0.0) * LSB, level + moves.get(slot, 0.0) * LSB))
        slot += 1
    return events


def write_settle(folder, events, judged_only=0, stop=None, **options):
    """A settle run folder: its waves and the deck's judged_only lines as signoff writes them."""
    stop = stop or (benches.JUDGED_STOP if judged_only else SETTLE.stop)
    write_waves(folder, stop, events, SUMMING, **options)
    (folder / "run.sp").write_text(f"wincyc settle\n.param judged_only=0\n.param judged_only={judged_only}\n.end\n")


def settle_figures(folder, capsys):
    assert post.main(["settle", str(folder)]) == 0
    return printed(capsys)


def test_settle_judges_a_step_against_the_level_its_refreshes_hold(tmp_path, capsys):
    # +255 is held 0.3 LSB high after its write, and its first refresh takes it to its level
    write_settle(tmp_path, slot_events(moves={1: 0.3}))
    figures = settle_figures(tmp_path, capsys)
    assert figures["error_1_p255_lsb"] == pytest.approx(0.3, rel=1e-3)
    assert figures["refresh_error_p255_lsb"] == pytest.approx(0.3, rel=1e-3)
    assert figures["error_6_m255_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert figures["refresh_error_p0_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert figures["error_lsb"] == pytest.approx(0.3, rel=1e-3)
    assert figures["refresh_error_lsb"] == pytest.approx(0.3, rel=1e-3)
    # the write against +255 written after itself
    assert figures["history_1_p255_lsb"] == pytest.approx(0.3, rel=1e-3)
    assert figures["lowest_summing_node_v"] == pytest.approx(0.35)


@pytest.mark.parametrize("moves, worst", [({1: 0.3, 6: -0.7}, 6), ({1: -0.7, 6: 0.3}, 1)])
def test_settle_finds_the_worst_judged_step_in_both_orders(tmp_path, capsys, moves, worst):
    write_settle(tmp_path, slot_events(moves=moves))
    assert post.main(["settle", str(tmp_path)]) == 0
    output = capsys.readouterr().out
    figures = {name: float(value) for name, value in (line.split(" = ") for line in output.splitlines() if " = " in line)}
    assert figures["error_lsb"] == pytest.approx(0.7, rel=1e-3)
    assert figures["refresh_error_lsb"] == pytest.approx(0.7, rel=1e-3)
    code = benches.SETTLE_SLOTS[worst]
    assert figures[f"error_{worst}_{post.tag(code)}_lsb"] == pytest.approx(0.7, rel=1e-3)
    assert figures[f"refresh_error_{post.tag(code)}_lsb"] == pytest.approx(0.7, rel=1e-3)
    assert f"worst step to {'-' if code[0] else '+'}255 loaded at {500 + worst * 1000} ns" in output


def test_settle_counts_a_spike_in_a_refresh_and_not_the_next_closing(tmp_path, capsys):
    # a spike of 1 LSB in the second refresh of +0, and -255's window ending before +0's gate closes
    events = slot_events()
    spike = stimulus.FIRST_LOAD + 13 * benches.SLOT + 500e-9
    events.insert(14, (spike, spike + 2e-9, VM + 1.0 * LSB, VM))
    write_settle(tmp_path, events)
    figures = settle_figures(tmp_path, capsys)
    assert figures["error_11_p0_lsb"] == pytest.approx(1.0, rel=1e-3)
    assert figures["refresh_error_p0_lsb"] == pytest.approx(1.0, rel=1e-3)
    assert figures["error_6_m255_lsb"] == pytest.approx(0.0, abs=1e-6)


def test_settle_window_ends_at_the_wide_gate_closing(tmp_path, capsys):
    # the wide gate closes 4 ns before ph and vout starts its next step there, which the held
    # interval must leave out, while the same step at ph alone would count
    write_settle(tmp_path, slot_events(moves={1: 0.2}), wide_lead=4e-9)
    assert settle_figures(tmp_path, capsys)["error_lsb"] == pytest.approx(0.2, rel=1e-3)


def test_settle_judged_only_run_gives_the_judged_figures_alone(tmp_path, capsys):
    write_settle(tmp_path, slot_events(benches.JUDGED_STOP, moves={11: -0.4}), judged_only=1)
    figures = settle_figures(tmp_path, capsys)
    assert figures["error_lsb"] == pytest.approx(0.4, rel=1e-3)
    assert figures["error_11_p0_lsb"] == pytest.approx(0.4, rel=1e-3)
    assert figures["refresh_error_lsb"] == pytest.approx(0.4, rel=1e-3)
    assert figures["lowest_summing_node_v"] == pytest.approx(0.35)
    assert not any(name.startswith(("history", "tracking", "overshoot", "hold_open")) for name in figures)


def test_settle_has_no_value_from_a_run_that_stopped_early_or_lost_a_gate(tmp_path):
    # the full run cut at the judged run's stop, and then without the fourth refresh of +0
    events = slot_events(benches.JUDGED_STOP)
    write_settle(tmp_path, events, stop=benches.JUDGED_STOP)
    assert post.main(["settle", str(tmp_path)]) == 1
    write_settle(tmp_path, events[:15] + events[16:], judged_only=1)
    assert post.main(["settle", str(tmp_path)]) == 1
    write_settle(tmp_path, events[:-1], judged_only=1)
    assert post.main(["settle", str(tmp_path)]) == 1
    write_settle(tmp_path, events, judged_only=1)
    assert post.main(["settle", str(tmp_path)]) == 0


@pytest.mark.parametrize("lines", [".param judged_only=0\n.param judged_only=one", ".param judged_only=0\n.param judged_only=",
                                   ".param judged_only=0.5", ".param stop=33.5u"])
def test_settle_has_no_value_without_a_readable_judged_only(tmp_path, lines):
    write_settle(tmp_path, slot_events())
    (tmp_path / "run.sp").write_text(f"wincyc settle\n{lines}\n.end\n")
    assert post.main(["settle", str(tmp_path)]) == 1
    (tmp_path / "run.sp").unlink()
    assert post.main(["settle", str(tmp_path)]) == 1


@pytest.mark.parametrize("tracking", [0.2, -0.2])
def test_settle_reports_tracking_at_the_gate_opening(tmp_path, capsys, tracking):
    write_settle(tmp_path, slot_events(tracking={1: tracking}))
    figures = settle_figures(tmp_path, capsys)
    assert figures["tracking_lsb"] == pytest.approx(0.2, rel=1e-3)
    assert figures["tracking_1_p255_lsb"] == pytest.approx(0.2, rel=1e-3)
    # the gate opens 9.5 periods and 25 ns after the load, and closes 70 ns before that
    assert figures["hold_open_ns"] == pytest.approx(975, abs=1)
    assert figures["error_lsb"] == pytest.approx(0.0, abs=1e-6)


def test_settle_tracks_the_steps_into_vm(tmp_path, capsys):
    write_settle(tmp_path, slot_events(tracking={11: 0.1, 22: -0.3}))
    figures = settle_figures(tmp_path, capsys)
    assert figures["tracking_lsb"] == pytest.approx(0.3, rel=1e-3)
    assert figures["tracking_11_p0_lsb"] == pytest.approx(0.1, rel=1e-3)
    assert figures["tracking_22_p0_lsb"] == pytest.approx(0.3, rel=1e-3)
    assert figures["history_lsb"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("shifts, worst", [({22: 0.4, 11: -0.2}, 22), ({22: -0.2, 11: 0.4}, 11)])
def test_settle_history_is_the_worst_code_after_a_full_scale_step_in_both_orders(tmp_path, capsys, shifts, worst):
    # +0 held after +255 and after -255 away from +0 written after its own refreshes
    write_settle(tmp_path, slot_events(held=shifts))
    figures = settle_figures(tmp_path, capsys)
    assert figures["history_lsb"] == pytest.approx(0.4, rel=1e-3)
    assert figures[f"history_{worst}_p0_lsb"] == pytest.approx(0.4, rel=1e-3)
    # a judged step whose refreshes keep its history holds still
    assert figures["error_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert {name for name in figures if name.startswith("history_")} == {
        "history_1_p255_lsb", "history_6_m255_lsb", "history_11_p0_lsb", "history_19_m128_lsb", "history_22_p0_lsb",
        "history_25_p128_lsb", "history_28_p31_lsb", "history_31_p31_lsb", "history_lsb"}


def test_settle_references_are_codes_after_themselves_or_the_slower_conversions():
    settle = SETTLE.conversions
    indices = post.references_of(settle)
    assert [benches.slot_of(settle[index]) for index in indices] == [16, 18, 20, 24, 26, 29]
    assert {settle[index].code for index in indices} == {conversion.code for conversion in settle}
    assert [benches.slot_of(step) for step in post.judged_steps(settle)] == [1, 6, 11]
    fast = benches.SCHEDULES["settle_fast"].conversions
    assert all(fast[index].period > fast[0].period for index in post.references_of(fast))


def test_overshoot_known_answer_for_both_directions():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    rising = [0.25, 0.80, 0.91, 0.86, 0.85]
    assert measure.overshoot(times, rising, 0.0, 4.0, 0.25, 0.85) == pytest.approx(0.1)
    falling = [0.85, 0.30, 0.22, 0.24, 0.25]
    assert measure.overshoot(times, falling, 0.0, 4.0, 0.85, 0.25) == pytest.approx(0.05)
    # a waveform that stops short has no overshoot, and the window bounds what is seen
    assert measure.overshoot(times, [0.25, 0.5, 0.8, 0.84, 0.84], 0.0, 4.0, 0.25, 0.85) == pytest.approx(-0.01 / 0.6)
    assert measure.overshoot(times, rising, 3.0, 4.0, 0.25, 0.85) == pytest.approx(0.01 / 0.6)


def test_overshoot_refuses_a_small_step_or_a_window_outside_the_run():
    times, values = [0.0, 1.0, 2.0], [0.55, 0.56, 0.55]
    with pytest.raises(measure.MeasurementError):
        measure.overshoot(times, values, 0.0, 2.0, 0.55, 0.56)
    with pytest.raises(measure.MeasurementError):
        measure.overshoot(times, values, 0.0, 3.0, 0.25, 0.85)
    with pytest.raises(measure.MeasurementError):
        measure.overshoot(times, values, 2.0, 1.0, 0.25, 0.85)


@pytest.mark.parametrize("extra", [{1: 30e-3, 6: -60e-3}, {1: 60e-3, 6: -30e-3}])
def test_settle_overshoot_is_the_worst_step_in_both_orders(tmp_path, capsys, extra):
    # -255 to +255 tracks past +255 by extra[1], +255 to -255 past -255 by -extra[6]
    events = slot_events(tracking={slot: shift / LSB for slot, shift in extra.items()})
    write_settle(tmp_path, events)
    figures = settle_figures(tmp_path, capsys)
    assert figures["overshoot_pct"] == pytest.approx(100 * 60e-3 / SPAN, rel=2e-2)
    assert figures["overshoot_1_p255_pct"] == pytest.approx(100 * extra[1] / SPAN, rel=2e-2)
    assert figures["overshoot_6_m255_pct"] == pytest.approx(-100 * extra[6] / SPAN, rel=2e-2)


def test_settle_has_no_value_without_its_references_or_its_gate(tmp_path):
    stuck = [(closing, opening, 0.61, 0.61) for closing, opening, _, _ in slot_events()]
    write_settle(tmp_path, stuck)
    assert post.main(["settle", str(tmp_path)]) == 1
    # +0 left at -255's level after its write
    write_settle(tmp_path, slot_events(held={11: (ideal(1, 255) - VM) / LSB}))
    assert post.main(["settle", str(tmp_path)]) == 1
    write_settle(tmp_path, slot_events()[:6])
    assert post.main(["settle", str(tmp_path)]) == 1
    (tmp_path / "vout.txt").write_text("0 0.55 0 0.35 1.2\n1e-9 0.55 garbled 0.35 1.2\n")
    assert post.main(["settle", str(tmp_path)]) == 1
    (tmp_path / "vout.txt").unlink()
    assert post.main(["settle", str(tmp_path)]) == 1


def fast_events(errors=None, tracking=None):
    """Hold windows of the settle_fast schedule and of the refresh after its last load."""
    schedule = benches.SCHEDULES["settle_fast"]
    errors, tracking, values = errors or {}, tracking or {}, []
    for index, conversion in enumerate(schedule.conversions):
        level = ideal(*conversion.code)
        values.append((level + tracking.get(index, 0.0) * LSB, level + errors.get(index, 0.0) * LSB))
    events = gates(schedule, values)
    last = schedule.conversions[-1]
    closing = last.held_from + 9 * last.period + 5e-9
    events.append((closing, last.held_from + 9.5 * last.period + 25e-9, events[-1][3], events[-1][3]))
    return events


def test_settle_fast_leaves_out_the_repeat_whose_interval_the_slower_clock_stretches(tmp_path, capsys):
    schedule = benches.SCHEDULES["settle_fast"]
    repeat = len(benches.STEPS)
    assert schedule.conversions[repeat].code == schedule.conversions[repeat - 1].code
    write_waves(tmp_path, schedule.stop, fast_events({repeat - 1: 0.3, repeat: 0.9}), SUMMING)
    assert post.main(["settle_fast", str(tmp_path)]) == 0
    figures = printed(capsys)
    # the last step's window ends where the repeat's gate closes, so it sees 0.3 and not the repeat's 0.9
    assert figures["error_lsb"] == pytest.approx(0.3, rel=1e-3)
    assert not any(name.startswith(f"error_{repeat}_") for name in figures)


@pytest.mark.parametrize("errors, worst", [({1: 0.2, 4: -0.4}, 4), ({1: -0.4, 4: 0.2}, 1)])
def test_settle_fast_reads_its_own_schedule(tmp_path, capsys, errors, worst):
    schedule = benches.SCHEDULES["settle_fast"]
    write_waves(tmp_path, schedule.stop, fast_events(errors, tracking={1: 0.1}), SUMMING)
    assert post.main(["settle_fast", str(tmp_path)]) == 0
    figures = printed(capsys)
    assert figures["error_lsb"] == pytest.approx(0.4, rel=1e-3)
    assert figures[f"error_{worst}_{post.tag(schedule.conversions[worst].code)}_lsb"] == pytest.approx(0.4, rel=1e-3)
    assert figures["tracking_1_p255_lsb"] == pytest.approx(0.1, rel=1e-3)
    assert figures["hold_open_ns"] == pytest.approx(500, abs=1)
    assert not any(name.startswith("history") for name in figures)
    write_waves(tmp_path, schedule.stop, fast_events()[:5], SUMMING)
    assert post.main(["settle_fast", str(tmp_path)]) == 1


def reset_events(schedule, held_error, zero_error, zero_gate=True):
    values = [(ideal(*conversion.code), ideal(*conversion.code)) for conversion in schedule.conversions]
    values[-1] = (values[-1][0], values[-1][1] + held_error)
    events = gates(schedule, values)
    if zero_gate:
        events.append((6005e-9, 6075e-9, VM, VM + zero_error))
    return events


def test_reset_hold_compares_with_its_own_reference_and_vm(tmp_path, capsys):
    schedule = benches.SCHEDULES["reset_hold"]
    write_waves(tmp_path, schedule.stop, reset_events(schedule, 0.4 * LSB, -0.3 * LSB), {"vm": lambda time: VM})
    assert post.main(["reset_hold", str(tmp_path)]) == 0
    figures = printed(capsys)
    assert figures["hold_after_reset_lsb"] == pytest.approx(0.4, rel=1e-3)
    assert figures["zero_after_reset_lsb"] == pytest.approx(0.3, rel=1e-3)
    assert figures["zero_after_reset_mv"] == pytest.approx(0.3 * LSB * 1e3, rel=1e-3)
    assert figures["hold_open_ns"] == pytest.approx(975, abs=1)


def test_reset_hold_shows_a_partial_value_and_fails_without_the_zero(tmp_path, capsys):
    schedule = benches.SCHEDULES["reset_hold"]
    partial = 0.50 - ideal(0, 255)
    write_waves(tmp_path, schedule.stop, reset_events(schedule, partial, 0.0), {"vm": lambda time: VM})
    assert post.main(["reset_hold", str(tmp_path)]) == 0
    assert printed(capsys)["hold_after_reset_lsb"] == pytest.approx(-partial / LSB, rel=1e-3)
    write_waves(tmp_path, schedule.stop, reset_events(schedule, 0.0, 0.0, zero_gate=False), {"vm": lambda time: VM})
    assert post.main(["reset_hold", str(tmp_path)]) == 1


def test_codes_reads_a_log(tmp_path, capsys):
    lines = [f"v_{'m' if sign else 'p'}{magnitude} = {ideal(sign, magnitude) + (0.5 * LSB if (sign, magnitude) == (0, 64) else 0):.9f}"
             for sign, magnitude in benches.SIXTEEN]
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    assert post.main(["codes", str(tmp_path)]) == 0
    figures = printed(capsys)
    assert figures["max_error_lsb"] == pytest.approx(0.5, rel=1e-3)
    assert figures["error_p64_lsb"] == pytest.approx(0.5, rel=1e-3)
    (tmp_path / "run.log").write_text("v_p255 = 0.85\nv_m255 = 0.25\n")
    assert post.main(["codes", str(tmp_path)]) == 1


def test_unknown_bench_has_no_figures(tmp_path):
    assert post.main(["phase_order_0ns", str(tmp_path)]) == 1


def test_drift_spreads_in_both_orders():
    hot = {(0, 255): 0.8488, (1, 255): 0.2512, (0, 0): 0.5500}
    cold = {(0, 255): 0.8488 + 2 * LSB, (1, 255): 0.2512 - 0.5 * LSB, (0, 0): 0.5500 + LSB}
    for order in ((hot, cold), (cold, hot)):
        figures = drift.spreads({"a": order[0], "b": order[1]})
        assert figures["full_scale_drift_lsb"] == pytest.approx(2.0, rel=1e-6)
        assert figures["zero_drift_lsb"] == pytest.approx(1.0, rel=1e-6)
    # the larger of the two full-scale spreads wins, whichever code it is
    cold[(1, 255)] = 0.2512 - 3 * LSB
    assert drift.spreads({"a": hot, "b": cold})["full_scale_drift_lsb"] == pytest.approx(3.0, rel=1e-6)


def test_drift_refuses_a_missing_point_or_code():
    with pytest.raises(measure.MeasurementError):
        drift.spreads({"a": {(0, 255): 0.85, (1, 255): 0.25, (0, 0): 0.55}})
    with pytest.raises(measure.MeasurementError):
        drift.spreads({"a": {(0, 255): 0.85}, "b": {(0, 255): 0.85}})


DRIFT_LOG = ("held_0 = 0.55\nheld_1 = 0.8488\nheld_2 = 0.5501\nheld_3 = 0.2512\n"
             "vdd_mean = 1.0791\ntsense_v = 1.34594\nidd_ua = 250.5\n")


def test_drift_reads_the_measured_conversions_of_a_point():
    held, readings = drift.held_outputs(DRIFT_LOG)
    # the first +0 only brings vout to VM and is not one of the measured values
    assert held == {(0, 255): 0.8488, (0, 0): 0.5501, (1, 255): 0.2512}
    assert readings["vdd"] == 1.0791 and readings["idd"] == 250.5
    assert readings["temp"] == pytest.approx(125, abs=0.01)


@pytest.mark.parametrize("change", [
    ("held_3 = 0.2512", "held_3 = failed"),
    ("idd_ua = 250.5\n", ""),
    ("tsense_v = 1.34594\n", ""),
    ("tsense_v = 1.34594", "tsense_v = nan"),
    ("tsense_v = 1.34594", "tsense_v = 0"),
    ("tsense_v = 1.34594", "tsense_v = -1.3"),
    ("vdd_mean = 1.0791", "vdd_mean = 1.0791v"),
])
def test_drift_refuses_a_garbled_point_log(change):
    with pytest.raises(measure.MeasurementError):
        drift.held_outputs(DRIFT_LOG.replace(*change))


@pytest.mark.parametrize("volts, temp", [(0.76349, -40), (1.0, 27), (1.34594, 125)])
def test_drift_senses_temperature_by_the_kit_law(volts, temp):
    # 1 uA into 1 Mohm, with TC1 = 3.53e-3 from 27 C
    assert drift.sensed_temperature(volts) == pytest.approx(temp, abs=0.01)


def test_drift_point_matches_its_set_point():
    drift.check_point(1.08, -40, {"vdd": 1.0791, "temp": -39.99, "idd": 223.0})
    drift.check_point(1.32, 125, {"vdd": 1.3191, "temp": 125.4, "idd": 386.0})
    drift.check_point(1.2, 27, {"vdd": 1.2 * 0.991, "temp": 27.9, "idd": 300.0})


@pytest.mark.parametrize("vdd, temp, readings", [
    # another point's supply, in both orders, and half the supply
    (1.08, -40, {"vdd": 1.3191, "temp": -40.0}),
    (1.32, -40, {"vdd": 1.0791, "temp": -40.0}),
    (1.08, -40, {"vdd": 0.54, "temp": -40.0}),
    (1.2, 27, {"vdd": 1.2 * 0.988, "temp": 27.0}),
    # another point's temperature, in both orders, the sign swapped and just over the tolerance
    (1.08, 125, {"vdd": 1.0791, "temp": -40.0}),
    (1.08, -40, {"vdd": 1.0791, "temp": 125.0}),
    (1.08, -40, {"vdd": 1.0791, "temp": 40.0}),
    (1.2, 27, {"vdd": 1.1991, "temp": 28.2}),
    (1.2, 27, {"vdd": float("nan"), "temp": 27.0}),
])
def test_drift_point_that_ran_elsewhere_fails(vdd, temp, readings):
    with pytest.raises(measure.MeasurementError):
        drift.check_point(vdd, temp, readings)


def point_log(vdd, temp, drop=0.0008):
    volts = 1 + drift.SENSE_TC1 * (temp - drift.SENSE_TNOM)
    return (f"held_0 = 0.55\nheld_1 = 0.8488\nheld_2 = 0.5501\nheld_3 = 0.2512\n"
            f"vdd_mean = {vdd - drop:.5f}\ntsense_v = {volts:.6f}\nidd_ua = 300.0\n")


def run_drift(tmp_path, monkeypatch, logs):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n.param vdd=1.2\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setattr(drift, "top_level", lambda root: "* top")
    decks = []

    def run_deck(folder, name, text):
        decks.append(text)
        return logs(len(decks) - 1)

    monkeypatch.setattr(drift, "run_deck", run_deck)
    return drift.main(), decks


def test_drift_prints_each_point_reading(tmp_path, monkeypatch, capsys):
    status, decks = run_drift(tmp_path, monkeypatch, lambda index: point_log(*drift.POINTS[index]))
    assert status == 0 and len(decks) == 5
    assert ".temp 125" in decks[1] and ".param vdd=1.08" in decks[1]
    figures = printed(capsys)
    assert figures["temp_1p08v_125c_c"] == pytest.approx(125, abs=0.01)
    assert figures["temp_1p32v_m40c_c"] == pytest.approx(-40, abs=0.01)
    assert figures["vdd_1p32v_m40c_v"] == pytest.approx(1.3192, abs=1e-4)
    assert figures["full_scale_drift_lsb"] == 0


def test_drift_point_with_another_temperature_gives_no_figure(tmp_path, monkeypatch, capsys):
    # the third point, 1.32 V and -40 C, runs at 27 C
    logs = [point_log(*point) for point in drift.POINTS]
    logs[2] = point_log(1.32, 27)
    status, decks = run_drift(tmp_path, monkeypatch, lambda index: logs[index])
    assert status == 1 and len(decks) == 3
    output = capsys.readouterr()
    assert output.out == "" and "sensed 27.00 C" in output.err


def test_drift_point_header_sets_the_point():
    header = "* ss_hot\n.temp 125\n.param vdd=1.08\n.param vm=0.55\n"
    text = drift.point_header(header, 1.32, -40)
    assert ".temp 125" not in text and ".param vdd=1.08" not in text
    assert text.endswith(".temp -40\n.param vdd=1.32") and ".param vm=0.55" in text
