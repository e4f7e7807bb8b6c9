import pytest

from wincyc import benches, drift, measure, post, stimulus
from wincyc.levels import LSB, ideal


def test_committed_decks_are_the_generated_ones(tmp_path):
    benches.main(tmp_path)
    for name in benches.plans():
        committed = (benches.Path("benches") / f"{name}.sp").read_text()
        assert committed == (tmp_path / f"{name}.sp").read_text(), f"benches/{name}.sp is stale: run make benches"


def test_schedule_times_follow_the_clock():
    plan = stimulus.schedule([(100e-9, [(0, 1), (1, 2)]), (400e-9, [(0, 3)])])
    loads = [conversion.load for conversion in plan.conversions]
    assert loads == pytest.approx([400e-9, 1400e-9, 2400e-9])
    assert plan.conversions[0].held_from == pytest.approx(1400e-9)
    assert plan.window(0) == pytest.approx((1400e-9, 2300e-9 - 2e-9))
    assert plan.window(1)[1] == pytest.approx(2400e-9 + 9 * 400e-9 - 2e-9)
    assert all(later > earlier for earlier, later in zip(plan.edges, plan.edges[1:]))


def test_code_bits_are_set_up_before_their_load_edge():
    plan = stimulus.schedule([(100e-9, [(1, 0b10100101), (0, 0b01011010)])])
    for bit in range(9):
        changes = stimulus.code_changes(plan, bit)
        for conversion in plan.conversions:
            level = [value for time, value in changes if time < conversion.load][-1]
            sign, magnitude = conversion.code
            assert level == (sign if bit == 8 else (magnitude >> bit) & 1)


def test_codes_post_reads_a_log(tmp_path, capsys):
    codes = [conversion.code for conversion in benches.plans()["codes"].conversions]
    lines = [f"v_{'m' if sign else 'p'}{magnitude} = {ideal(sign, magnitude) + (0.5 * LSB if (sign, magnitude) == (0, 64) else 0):.9f}"
             for sign, magnitude in codes]
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    assert post.main(["codes", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["max_error_lsb"]) == pytest.approx(0.5, rel=1e-3)


def test_codes_post_fails_on_a_missing_code(tmp_path):
    (tmp_path / "run.log").write_text("v_p255 = 0.85\nv_m255 = 0.25\n")
    assert post.main(["codes", str(tmp_path)]) == 1


def waveform(plan, errors_lsb):
    """A held output that takes each code in its hold cycle and carries a known error over its fast window."""
    rows, time = [], 0.0
    while time < plan.stop:
        value = 0.55
        for index, conversion in enumerate(plan.conversions):
            if time >= conversion.held_from - conversion.period:
                value = ideal(*conversion.code)
                start, stop = plan.window(index)
                if start <= time <= stop and conversion.period != benches.SLOW:
                    value += errors_lsb.get(index, 0.0) * LSB
        rows.append(f"{time:.12e} {value:.9f} 0.35")
        time += 1e-9
    return "\n".join(rows) + "\n"


def test_settle_post_finds_the_worst_step(tmp_path, capsys):
    plan = benches.plans()["settle"]
    (tmp_path / "vout.txt").write_text(waveform(plan, {1: 0.3, 3: -0.7}))
    assert post.main(["settle", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["error_lsb"]) == pytest.approx(0.7, rel=0.02)


def test_settle_post_fails_on_a_stuck_output(tmp_path):
    plan = benches.plans()["settle"]
    rows = "".join(f"{index * 1e-8:.12e} 0.55 0.35\n" for index in range(int(plan.stop / 1e-8) + 2))
    (tmp_path / "vout.txt").write_text(rows)
    assert post.main(["settle", str(tmp_path)]) == 1


def test_phase_order_counts_an_early_select(tmp_path, capsys):
    rows = []
    for step in range(0, 2000):
        time = step * 1e-9
        phase = step % 100
        p2e = 1.2 if 52 <= phase < 98 else 0.0
        selp = 1.2 if (52 <= phase < 97 and step < 1000) or (52 <= phase < 99 and step >= 1000) else 0.0
        rows.append(f"{time:.6e} {p2e} {selp} 0 0 0")
    (tmp_path / "phases.txt").write_text("\n".join(rows) + "\n")
    assert post.main(["phase_order_0ns", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert int(printed["early_edges"]) == 10
    assert int(printed["early_selp"]) == 10


def test_drift_spreads_in_both_orders():
    hot = {(0, 255): 0.8488, (1, 255): 0.2512, (0, 0): 0.5500}
    cold = {(0, 255): 0.8488 + 2 * LSB, (1, 255): 0.2512 - 0.5 * LSB, (0, 0): 0.5500 + LSB}
    for order in ((hot, cold), (cold, hot)):
        figures = drift.spreads({"a": order[0], "b": order[1]})
        assert figures["full_scale_drift_lsb"] == pytest.approx(2.0, rel=1e-6)
        assert figures["zero_drift_lsb"] == pytest.approx(1.0, rel=1e-6)


def test_drift_refuses_a_missing_point():
    with pytest.raises(measure.MeasurementError):
        drift.spreads({"a": {(0, 255): 0.85, (1, 255): 0.25, (0, 0): 0.55}})
    with pytest.raises(measure.MeasurementError):
        drift.spreads({"a": {(0, 255): 0.85}, "b": {(0, 255): 0.85}})


def test_injection_recovers_a_known_per_cycle_offset(tmp_path, capsys):
    errors, lines = [0.0], []
    for _ in range(6):
        errors.append(errors[-1] / 2 + 0.2e-3)
    lines = [f"o_{cycle} = {0.55 + error:.9f}" for cycle, error in enumerate(errors, 1)] + ["o_vm = 0.55"]
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    assert post.main(["injection", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["injection_per_cycle_mv"]) == pytest.approx(0.2, rel=1e-3)
    (tmp_path / "run.log").write_text("\n".join(lines[:-2]) + "\n")
    assert post.main(["injection", str(tmp_path)]) == 1


def test_refresh_reports_a_droop_and_refuses_a_stuck_output(tmp_path, capsys):
    plan = benches.plans()["refresh"]
    start, rows, time = plan.conversions[0].held_from, [], 0.0
    while time < plan.stop:
        value = ideal(1, 255) + (max(0.0, time - start) * 1e-3 / 1e-6 if time > start else 0.0)
        rows.append(f"{time:.12e} {value:.9f} 0.35")
        time += 1e-9
    (tmp_path / "vout.txt").write_text("\n".join(rows) + "\n")
    assert post.main(["refresh", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    droop_mv = (plan.stop - 2e-9 - start - 20e-9) * 1e-3 / 1e-6 * 1e3
    assert float(printed["refresh_error_lsb"]) == pytest.approx(droop_mv * 1e-3 / LSB, rel=0.01)
    (tmp_path / "vout.txt").write_text("".join(f"{index * 1e-8:.12e} 0.55 0.35\n" for index in range(int(plan.stop / 1e-8) + 2)))
    assert post.main(["refresh", str(tmp_path)]) == 1


def test_cpu_table_reads_time_and_length(tmp_path):
    from wincyc import cpu
    run = tmp_path / "spec" / "codes" / "tt"
    run.mkdir(parents=True)
    (run / "run.sp").write_text("title\n.tran 0.5n 17.2u uic\n")
    (run / "run.log").write_text("Total analysis time (seconds) = 860.5\n")
    assert cpu.table(tmp_path) == [("codes", "tt", 860.5, pytest.approx(17.2))]
    stopped = tmp_path / "spec" / "codes" / "ff_cold"
    stopped.mkdir()
    (stopped / "run.sp").write_text("title\n.tran 0.5n 17.2u uic\n")
    (stopped / "run.log").write_text("run simulation(s) aborted\nTotal analysis time (seconds) = 12.0\n")
    assert len(cpu.table(tmp_path)) == 1
    assert cpu.simulated_seconds(".tran 1n 2m\n") == pytest.approx(2e-3)
    with pytest.raises(measure.MeasurementError):
        cpu.analysis_seconds("no time here")
    with pytest.raises(measure.MeasurementError):
        cpu.table(tmp_path / "absent")
