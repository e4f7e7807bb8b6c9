import pytest

from wincyc import benches, drift, measure, post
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

def write_waves(folder, stop, events, probes=None, start_level=0.55, vdd=1.2, wide_lead=0.0, wide_in=None, narrow_alone=None):
    """vout.txt with a 1 ns step: events are (closing, opening, tracked, held) of each hold window.

    vout holds start_level, takes the tracked level while a gate is closed and the held level once
    it opens. ph is high from closing to opening; phw, the wide gate, closes wide_lead earlier and
    opens 20 ns before ph, in the windows whose indices are in wide_in (all when it is None).
    narrow_alone maps a window's index to vout over its last 20 ns, once the wide gate has opened.
    probes map a name to a function of time, written between phw and vdd.
    """
    probes, narrow_alone = probes or {}, narrow_alone or {}
    rows, time, step = [], 0.0, 1e-9
    while time <= stop + step / 2:
        value, gate, wide = start_level, 0.0, 0.0
        for index, (closing, opening, tracked, held) in enumerate(events):
            has_wide = wide_in is None or index in wide_in
            if closing - (wide_lead if has_wide else 0.0) <= time < opening:
                value = narrow_alone.get(index, tracked) if time >= opening - 20e-9 else tracked
                gate = vdd if time >= closing else 0.0
                wide = vdd if has_wide and time < opening - 20e-9 else 0.0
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


def settle_events(schedule, errors=None, tracking=None, held=None):
    """Hold windows of a settle schedule, and of the refresh that follows its last load.

    errors move a conversion's held level, tracking (index: LSB) its tracked level, held (index: LSB)
    both, as a history would.
    """
    errors, tracking, held, values = errors or {}, tracking or {}, held or {}, []
    for index, conversion in enumerate(schedule.conversions):
        level = ideal(*conversion.code) + held.get(index, 0.0) * LSB
        values.append((level + tracking.get(index, 0.0) * LSB, level + errors.get(index, 0.0) * LSB))
    events = gates(schedule, values)
    last = schedule.conversions[-1]
    if last.held_from + 9 * last.period < schedule.stop:
        _, _, _, level = events[-1]
        closing = last.held_from + 9 * last.period + 5e-9
        events.append((closing, last.held_from + 9.5 * last.period + 25e-9, level, level))
    return events


def step_index(schedule, code, before):
    return next(index for index, conversion in enumerate(schedule.conversions[1:], 1)
                if conversion.code == code and schedule.conversions[index - 1].code == before)


@pytest.mark.parametrize("errors, worst, where", [({2: 0.3, 4: -0.7}, 0.7, 4), ({2: -0.7, 4: 0.3}, 0.7, 2)])
def test_settle_finds_the_worst_step_in_both_orders(tmp_path, capsys, errors, worst, where):
    schedule = benches.SCHEDULES["settle"]
    write_waves(tmp_path, schedule.stop, settle_events(schedule, errors), {"s": lambda time: 0.35})
    assert post.main(["settle", str(tmp_path)]) == 0
    figures = printed(capsys)
    assert figures["error_lsb"] == pytest.approx(worst, rel=1e-3)
    code = schedule.conversions[where].code
    assert figures[f"error_{where}_{post.tag(code)}_lsb"] == pytest.approx(worst, rel=1e-3)
    assert figures["lowest_summing_node_v"] == pytest.approx(0.35)


def test_settle_window_ends_at_the_wide_gate_closing(tmp_path, capsys):
    # the wide gate closes 4 ns before ph and vout starts its next step there, which the held
    # interval must leave out, while the same step at ph alone would count
    schedule = benches.SCHEDULES["settle"]
    write_waves(tmp_path, schedule.stop, settle_events(schedule, {1: 0.2}), {"s": lambda time: 0.35}, wide_lead=4e-9)
    assert post.main(["settle", str(tmp_path)]) == 0
    assert printed(capsys)["error_lsb"] == pytest.approx(0.2, rel=1e-3)


def test_settle_counts_a_spike_inside_the_window_and_not_the_next_closing(tmp_path, capsys):
    schedule = benches.SCHEDULES["settle"]
    events = settle_events(schedule)
    step = schedule.conversions[2]
    spike = step.held_from + 500e-9
    level = events[2][3]
    events.insert(3, (spike, spike + 2e-9, level + 1.0 * LSB, level))
    write_waves(tmp_path, schedule.stop, events, {"s": lambda time: 0.35})
    assert post.main(["settle", str(tmp_path)]) == 0
    figures = printed(capsys)
    assert figures["error_2_p255_lsb"] == pytest.approx(1.0, rel=1e-3)
    assert figures["error_1_m255_lsb"] == pytest.approx(0.0, abs=1e-6)


def test_settle_leaves_out_the_repeat_whose_interval_the_slower_clock_stretches(tmp_path, capsys):
    schedule = benches.SCHEDULES["settle_fast"]
    repeat = len(benches.STEPS)
    assert schedule.conversions[repeat].code == schedule.conversions[repeat - 1].code
    write_waves(tmp_path, schedule.stop, settle_events(schedule, {repeat - 1: 0.3, repeat: 0.9}), {"s": lambda time: 0.35})
    assert post.main(["settle_fast", str(tmp_path)]) == 0
    figures = printed(capsys)
    # the last step's window ends where the repeat's gate closes, so it sees 0.3 and not the repeat's 0.9
    assert figures["error_lsb"] == pytest.approx(0.3, rel=1e-3)
    assert not any(name.startswith(f"error_{repeat}_") for name in figures)


@pytest.mark.parametrize("tracking", [0.2, -0.2])
def test_settle_reports_tracking_at_the_gate_opening(tmp_path, capsys, tracking):
    schedule = benches.SCHEDULES["settle"]
    step = step_index(schedule, (0, 255), (1, 255))
    write_waves(tmp_path, schedule.stop, settle_events(schedule, tracking={step: tracking}), {"s": lambda time: 0.35})
    assert post.main(["settle", str(tmp_path)]) == 0
    figures = printed(capsys)
    assert figures["tracking_lsb"] == pytest.approx(0.2, rel=1e-3)
    # the gate opens 9.5 periods and 25 ns after the load, and closes 70 ns before that
    assert figures["hold_open_ns"] == pytest.approx(975, abs=1)
    assert figures["error_lsb"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("shifts, worst, where", [({"up": 0.4, "down": -0.2}, 0.4, "up"), ({"up": -0.2, "down": 0.4}, 0.4, "down")])
def test_settle_history_is_the_worst_code_after_a_full_scale_step_in_both_orders(tmp_path, capsys, shifts, worst, where):
    # +0 held after +255 and after -255 away from +0 held after itself, over the whole hold interval
    schedule = benches.SCHEDULES["settle"]
    steps = {"up": step_index(schedule, (0, 0), (1, 255)), "down": step_index(schedule, (0, 0), (0, 255))}
    held = {steps[name]: shift for name, shift in shifts.items()}
    write_waves(tmp_path, schedule.stop, settle_events(schedule, held=held), {"s": lambda time: 0.35})
    assert post.main(["settle", str(tmp_path)]) == 0
    figures = printed(capsys)
    assert figures["history_lsb"] == pytest.approx(worst, rel=1e-3)
    assert figures[f"history_{steps[where]}_p0_lsb"] == pytest.approx(worst, rel=1e-3)
    assert figures["error_lsb"] == pytest.approx(worst, rel=1e-3)
    # +31 follows a full-scale step too, and a code after itself is no history
    assert f"history_{step_index(schedule, (0, 31), (0, 255))}_p31_lsb" in figures
    assert not any(name.startswith(f"history_{index}_") for index in post.references_of(schedule.conversions)
                   for name in figures)


def test_settle_tracks_the_step_into_vm(tmp_path, capsys):
    schedule = benches.SCHEDULES["settle"]
    step = step_index(schedule, (0, 0), (0, 255))
    write_waves(tmp_path, schedule.stop, settle_events(schedule, tracking={step: -0.3}), {"s": lambda time: 0.35})
    assert post.main(["settle", str(tmp_path)]) == 0
    figures = printed(capsys)
    assert figures["tracking_lsb"] == pytest.approx(0.3, rel=1e-3)
    assert figures[f"tracking_{step}_p0_lsb"] == pytest.approx(0.3, rel=1e-3)
    assert figures["history_lsb"] == pytest.approx(0.0, abs=1e-6)


def test_settle_references_are_codes_after_themselves_or_the_slower_conversions():
    settle = benches.SCHEDULES["settle"].conversions
    indices = post.references_of(settle)
    assert {settle[index].code for index in indices} == {conversion.code for conversion in settle}
    assert all(settle[index - 1].code == settle[index].code for index in indices)
    fast = benches.SCHEDULES["settle_fast"].conversions
    assert all(fast[index].period > fast[0].period for index in post.references_of(fast))


def test_settle_has_no_value_without_the_refresh_after_its_last_load(tmp_path):
    schedule = benches.SCHEDULES["settle"]
    write_waves(tmp_path, schedule.stop, settle_events(schedule)[:-1], {"s": lambda time: 0.35})
    assert post.main(["settle", str(tmp_path)]) == 1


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


@pytest.mark.parametrize("extra, worst", [({1: 30e-3, 2: -60e-3}, 10.0), ({1: 60e-3, 2: -30e-3}, 10.0)])
def test_settle_overshoot_is_the_worst_step_in_both_orders(tmp_path, capsys, extra, worst):
    # -255 to +255 tracks past +255 by extra[1], +255 to -255 past -255 by -extra[2]
    schedule = benches.SCHEDULES["settle"]
    up, down = step_index(schedule, (0, 255), (1, 255)), step_index(schedule, (1, 255), (0, 255))
    where = {up: extra[1], down: extra[2]}
    events = [(closing, opening, tracked + where.get(index, 0.0), held)
              for index, (closing, opening, tracked, held) in enumerate(settle_events(schedule))]
    write_waves(tmp_path, schedule.stop, events, {"s": lambda time: 0.35})
    assert post.main(["settle", str(tmp_path)]) == 0
    figures = printed(capsys)
    assert figures["overshoot_pct"] == pytest.approx(worst, rel=2e-2)
    assert figures[f"overshoot_{up}_p255_pct"] == pytest.approx(100 * extra[1] / SPAN, rel=2e-2)
    assert figures[f"overshoot_{down}_m255_pct"] == pytest.approx(-100 * extra[2] / SPAN, rel=2e-2)


def test_settle_fast_reads_its_own_schedule(tmp_path, capsys):
    schedule = benches.SCHEDULES["settle_fast"]
    write_waves(tmp_path, schedule.stop, settle_events(schedule, {4: 0.4}), {"s": lambda time: 0.35})
    assert post.main(["settle_fast", str(tmp_path)]) == 0
    figures = printed(capsys)
    assert figures["error_lsb"] == pytest.approx(0.4, rel=1e-3)
    assert figures["hold_open_ns"] == pytest.approx(500, abs=1)


def test_settle_has_no_value_without_its_references_or_its_gate(tmp_path):
    schedule = benches.SCHEDULES["settle"]
    stuck = [(closing, opening, 0.61, 0.61) for closing, opening, _, _ in settle_events(schedule)]
    write_waves(tmp_path, schedule.stop, stuck, {"s": lambda time: 0.35})
    assert post.main(["settle", str(tmp_path)]) == 1
    write_waves(tmp_path, schedule.stop, settle_events(schedule)[:6], {"s": lambda time: 0.35})
    assert post.main(["settle", str(tmp_path)]) == 1
    (tmp_path / "vout.txt").write_text("0 0.55 0 0.35 1.2\n1e-9 0.55 garbled 0.35 1.2\n")
    assert post.main(["settle", str(tmp_path)]) == 1
    (tmp_path / "vout.txt").unlink()
    assert post.main(["settle", str(tmp_path)]) == 1


def refresh_events(schedule, count, tracked_mv, held_mv, levels=None):
    """Hold windows of each write and of count refreshes after it, 905 to 975 ns after each load.

    tracked_mv and held_mv map a code to vout in mV from its level, held_mv a list with one value
    a window; levels moves a code's level.
    """
    levels = levels or {}
    events = []
    for conversion in schedule.conversions:
        level = levels.get(conversion.code, ideal(*conversion.code))
        for refresh in range(count + 1):
            closing = conversion.load + refresh * 10 * conversion.period + 905e-9
            events.append((closing, closing + 70e-9, level + tracked_mv[conversion.code] * 1e-3,
                           level + held_mv[conversion.code][refresh] * 1e-3))
    return events


def write_refresh_waves(folder, count=4, tracked_mv=None, held_mv=None, levels=None, output_mv=None, late_mv=0.0):
    """Refresh bench waves, the wide gate in each write's window alone.

    o sits output_mv (a code to mV) from each code's level while a gate is closed and at the held
    vout outside; in a write's window o and vout move by late_mv once the wide gate opens.
    """
    schedule = benches.SCHEDULES["refresh"]
    tracked_mv = tracked_mv or dict.fromkeys(benches.REFRESH_CODES, 0.0)
    held_mv = held_mv or {code: [0.0] * (count + 1) for code in benches.REFRESH_CODES}
    output_mv = output_mv or dict.fromkeys(benches.REFRESH_CODES, 0.0)
    events = refresh_events(schedule, count, tracked_mv, held_mv, levels)
    writes = {index * (count + 1) for index in range(len(schedule.conversions))}
    narrow_alone = {index: events[index][2] + late_mv * 1e-3 for index in writes}
    codes = [conversion.code for conversion in schedule.conversions for _ in range(count + 1)]

    def output(time):
        value = VM
        for index, ((closing, opening, tracked, held), code) in enumerate(zip(events, codes)):
            if closing <= time < opening:
                late = late_mv if index in writes and time >= opening - 20e-9 else 0.0
                value = tracked + (output_mv[code] - tracked_mv[code] + late) * 1e-3
            elif time >= opening:
                value = held
        return value

    write_waves(folder, schedule.stop, events, {"o": output}, wide_in=writes, narrow_alone=narrow_alone)


@pytest.mark.parametrize("worst", [(1, 255), (0, 0)])
def test_refresh_takes_the_worst_code_in_both_orders(tmp_path, capsys, worst):
    other = next(code for code in benches.REFRESH_CODES if code != worst)
    tracked = {worst: 0.5, other: -0.3}
    held = {worst: [0.0, 0.2, -0.3, 0.1, 0.4], other: [0.0, 0.1, -0.2, 0.2, 0.0]}
    write_refresh_waves(tmp_path, tracked_mv=tracked, held_mv=held, output_mv={worst: 0.1, other: -0.6}, late_mv=0.4)
    assert post.main(["refresh", str(tmp_path)]) == 0
    figures = printed(capsys)
    # each refresh tracks 0.5 mV or -0.3 mV away from the first held value, the largest move
    assert figures["refresh_error_lsb"] == pytest.approx(0.5e-3 / LSB, rel=1e-3)
    assert figures[f"refresh_error_{post.tag(worst)}_lsb"] == pytest.approx(0.5e-3 / LSB, rel=1e-3)
    assert figures[f"refresh_error_{post.tag(other)}_lsb"] == pytest.approx(0.3e-3 / LSB, rel=1e-3)
    # pedestals count from o before the first gate opens, not from vout or the later 0.4 mV
    assert figures[f"pedestal_{post.tag(worst)}_0_mv"] == pytest.approx(-0.1, abs=1e-6)
    assert figures[f"pedestal_{post.tag(worst)}_2_mv"] == pytest.approx(-0.4, abs=1e-6)
    assert figures[f"pedestal_{post.tag(other)}_0_mv"] == pytest.approx(0.6, abs=1e-6)
    assert figures[f"pedestal_{post.tag(other)}_3_mv"] == pytest.approx(0.8, abs=1e-6)
    assert figures[f"output_{post.tag(worst)}_3_v"] == pytest.approx(ideal(*worst) + 0.1e-3, abs=1e-6)
    assert figures["refreshes"] == 4


def test_a_gate_starts_to_open_where_its_drive_falls_through_90_percent(tmp_path):
    # phw falls from 1.2 V over 10 to 14 ns, and ph over 30 to 34 ns; ph's rise is no stop
    rows = []
    for step in range(161):
        time = step * 0.25e-9
        wide = min(1.2, max(0.0, 1.2 * (14e-9 - time) / 4e-9))
        ph = min(1.2, max(0.0, min(1.2 * (time - 2e-9) / 4e-9, 1.2 * (34e-9 - time) / 4e-9)))
        rows.append(f"{time:.6e} 0.55 {ph:.6f} {wide:.6f} 1.2")
    (tmp_path / "vout.txt").write_text("\n".join(rows) + "\n")
    waves = post.Waves(tmp_path, [])
    assert waves.stops == pytest.approx([10.4e-9, 30.4e-9], abs=1e-12)
    assert waves.openings == pytest.approx([32e-9], abs=1e-12)


def test_refresh_has_no_value_when_a_refresh_is_missing_or_a_level_is_wrong(tmp_path):
    write_refresh_waves(tmp_path, count=3)
    assert post.main(["refresh", str(tmp_path)]) == 1
    # -255 held at VM, +0 left at -255's level, +0 held 3.1 mV off
    for levels in ({(1, 255): VM}, {(0, 0): ideal(1, 255)}, {(0, 0): VM + 3.1e-3}):
        write_refresh_waves(tmp_path, levels=levels)
        assert post.main(["refresh", str(tmp_path)]) == 1
    write_refresh_waves(tmp_path, levels={(0, 0): VM - 2.9e-3})
    assert post.main(["refresh", str(tmp_path)]) == 0


def test_refresh_has_no_value_from_a_garbled_or_missing_waveform(tmp_path):
    write_refresh_waves(tmp_path)
    rows = (tmp_path / "vout.txt").read_text().splitlines()
    rows[7000] = rows[7000].replace(rows[7000].split()[1], "garbled")
    (tmp_path / "vout.txt").write_text("\n".join(rows) + "\n")
    assert post.main(["refresh", str(tmp_path)]) == 1
    (tmp_path / "vout.txt").write_text("\n".join(rows[:6000]) + "\n")
    assert post.main(["refresh", str(tmp_path)]) == 1
    (tmp_path / "vout.txt").unlink()
    assert post.main(["refresh", str(tmp_path)]) == 1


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
