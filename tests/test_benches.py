import json
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from wincyc import benches, cpu, drift, measure, post, stimulus

ROOT = Path(__file__).resolve().parent.parent
DECKS = ["codes", "settle", "settle_fast", "offset", "supply", "reset_hold"]
VDD = 1.2
PINS = ["clk", "rst_n", "load"] + [f"code{position}" for position in range(9)]
SCALES = {"": 1, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


def spice_number(text):
    text = text.replace("{vdd}", str(VDD))
    match = re.fullmatch(r"([-+0-9.e]+)([munp]?)", text.lower())
    assert match, text
    return float(match[1]) * SCALES[match[2]]


class Deck:
    """The sources and resistors of a deck, enough to evaluate its logic inputs."""

    def __init__(self, text):
        self.text = text
        self.sources, self.resistors = {}, {}
        netlist = re.sub(r"(?ms)^\.control$.*?^\.endc$", "", text).replace("\n+", " ")
        for line in netlist.splitlines()[1:]:
            words = line.split()
            if not words or line.startswith("*"):
                continue
            if words[0][0] == "v":
                self.sources[words[1]] = (words[2], " ".join(words[3:]))
            elif words[0][0] == "r":
                self.resistors[words[2]] = (words[1], words[3])

    def voltage(self, node, time):
        if node == "0":
            return 0.0
        minus, value = self.sources[node]
        return self.shape(value, time) + self.voltage(minus, time)

    @staticmethod
    def shape(value, time):
        match = re.fullmatch(r"(pulse|pwl)\((.*)\)", value)
        if not match:
            return spice_number(value)
        numbers = [spice_number(word) for word in match[2].split()]
        if match[1] == "pwl":
            points = list(zip(numbers[::2], numbers[1::2]))
            for (left, low), (right, high) in zip(points, points[1:]):
                if left <= time <= right:
                    return low + (high - low) * (time - left) / (right - left)
            return points[-1][1] if time > points[-1][0] else points[0][1]
        low, high, delay, rise, fall, width, period = numbers[:7]
        pulses = numbers[7] if len(numbers) > 7 else None
        if time < delay or (pulses is not None and time >= delay + pulses * period):
            return low
        phase = (time - delay) % period
        if phase < rise:
            return low + (high - low) * phase / rise
        if phase < rise + width:
            return high
        if phase < rise + width + fall:
            return high + (low - high) * (phase - rise - width) / fall
        return low

    def pin(self, name, time):
        drive, ohms = self.resistors[name]
        assert spice_number(ohms) == 100, f"{name} is driven through {ohms} ohm"
        return self.voltage(drive, time)

    def logic_sources(self):
        """Values of the sources behind the logic pins, series sources included."""
        found = []
        for pin in PINS:
            node = self.resistors[pin][0]
            while node != "0":
                node, value = self.sources[node]
                found.append(value)
        return found

    def stop(self, judged_only=None):
        """The transient's stop time; a {stop} parameter is taken at judged_only, the deck's own value by default."""
        stop = re.search(r"(?m)^\s*\.?tran \S+ (\S+) uic", self.text)[1]
        if stop != "{stop}":
            return spice_number(stop)
        if judged_only is None:
            judged_only = spice_number(re.search(r"(?m)^\.param judged_only=(\S+)$", self.text)[1])
        short, full = re.search(r"(?m)^\.param stop=\{judged_only > 0\.5 \? (\S+) : (\S+)\}$", self.text).groups()
        return spice_number(short if judged_only > 0.5 else full)


def deck(name):
    return Deck((ROOT / "benches" / f"{name}.sp").read_text())


def rising_edges(source, stop, step=0.25e-9):
    """Mid-swing rising crossings of a pin, found by sampling."""
    found, time, before = [], step, source(0.0)
    while time < stop:
        now = source(time)
        if before < VDD / 2 <= now:
            found.append(time)
        before, time = now, time + step
    return found


@pytest.mark.parametrize("name", DECKS)
def test_deck_has_the_fixture(name):
    text = deck(name).text
    assert text.splitlines()[0].startswith(f"wincyc {name}: ")
    # the supply bench alone feeds vdd through a bond wire and grid resistance
    supply = "vsupply vdd_source 0 pwl(0 0 50n {vdd})" if name == "supply" else "vsupply vdd 0 pwl(0 0 50n {vdd})"
    assert supply in text
    for reference in ("vm", "vmp", "vsum"):
        assert f"r{reference} {reference}_drive {reference} 200" in text
        assert f"c{reference} {reference} 0 20p" in text
    assert "cregulator vout 0 1p" in text
    assert len(text.splitlines()) <= 70


@pytest.mark.parametrize("name", DECKS)
def test_deck_follows_its_schedule(name):
    spice, schedule = deck(name), benches.SCHEDULES[name]
    assert spice.stop() == pytest.approx(schedule.stop)
    edges = rising_edges(lambda time: spice.pin("clk", time), schedule.stop)

    # every load on a rising edge, at its own clock period, and no other edge with load high
    loads = [conversion.load for conversion in schedule.conversions]
    for conversion in schedule.conversions:
        index = min(range(len(edges)), key=lambda index: abs(edges[index] - conversion.load))
        assert edges[index] == pytest.approx(conversion.load, abs=0.5e-9)
        assert edges[index + 1] - edges[index] == pytest.approx(conversion.period, abs=0.5e-9)
    for edge in edges:
        loaded = spice.pin("load", edge) > VDD / 2
        assert loaded == any(abs(edge - load) < 1e-9 for load in loads), f"load at {edge * 1e9:.1f} ns"

    # code set up before its edge and held across it
    for conversion in schedule.conversions:
        for time in (conversion.load - schedule.strobe, conversion.load, conversion.load + schedule.strobe):
            for position in range(9):
                level = spice.pin(f"code{position}", time) > VDD / 2
                assert level == bool(stimulus.bit(conversion.code, position)), (conversion, position, time)

    # reset released between edges, and the first load three edges after the first edge that sees it
    release = rising_edges(lambda time: spice.pin("rst_n", time), schedule.stop)[0]
    assert release == pytest.approx(schedule.release, abs=0.5e-9)
    assert min(abs(edge - release) for edge in edges) > 10e-9
    first = next(index for index, edge in enumerate(edges) if edge > release)
    assert edges.index(min(edges, key=lambda edge: abs(edge - loads[0]))) >= first + 3


@pytest.mark.parametrize("name", DECKS)
def test_logic_edges_take_one_nanosecond(name):
    for value in deck(name).logic_sources():
        if value.startswith("pulse("):
            assert value.split()[3:5] == ["1n", "1n"], value
        elif value.startswith("pwl("):
            numbers = [spice_number(word) for word in value[4:-1].split()]
            points = list(zip(numbers[::2], numbers[1::2]))
            for (left, low), (right, high) in zip(points, points[1:]):
                assert right - left == pytest.approx(1e-9) if low != high else right - left > 10e-9, value


def test_reset_hold_drops_rst_n_inside_the_tracking_window():
    spice, schedule = deck("reset_hold"), benches.SCHEDULES["reset_hold"]
    last = schedule.conversions[-1]
    assert spice.pin("rst_n", last.load + benches.RESET_FALL - 2e-9) > VDD / 2
    assert spice.pin("rst_n", last.load + benches.RESET_FALL + 2e-9) < VDD / 2
    # the gate tracks from about 905 to 975 ns after the load
    assert 915e-9 < benches.RESET_FALL < 965e-9
    assert spice.pin("rst_n", benches.RESET_RISE - 2e-9) < VDD / 2 < spice.pin("rst_n", benches.RESET_RISE + 2e-9)
    assert last.held_from + 200e-9 < benches.RESET_RISE < schedule.stop - 1.2e-6


def test_measures_read_at_the_schedule_times():
    codes = deck("codes").text
    for conversion in benches.SCHEDULES["codes"].conversions:
        name = "v_" + ("m" if conversion.code[0] else "p") + str(conversion.code[1])
        at = spice_number(re.search(rf"(?m)^\.meas tran {name} find v\(vout\) at=(\S+)$", codes)[1])
        assert at == pytest.approx(conversion.load + benches.LATE)
    offset = benches.SCHEDULES["offset"].conversions[0]
    at = spice_number(re.search(r"(?m)^\.meas tran held find v\(vout\) at=(\S+)$", deck("offset").text)[1])
    assert offset.held_from < at < offset.held_from + 20e-9
    # the model's +0 conversion, from which the injection per cycle is read, after each bit cycle's next phase 1
    conversion = (ROOT / "benches" / "model" / "conversion.sp").read_text()
    for cycle in range(1, 8):
        at = spice_number(re.search(rf"(?m)^meas tran o_p0_{cycle} find v\(xdut.o\) at=(\S+)$", conversion)[1])
        assert at == pytest.approx(500e-9 + (cycle + 1.5) * 100e-9 - 3e-9)


def test_waveform_decks_run_the_transient_once():
    for name in ("settle", "settle_fast", "reset_hold"):
        text = deck(name).text
        control = re.search(r"(?ms)^\.control$(.*?)^\.endc$", text)[1]
        netlist = len(re.findall(r"(?m)^\.tran ", text))
        # a .tran line outside the block runs from the block's run, and no other way
        assert netlist + len(re.findall(r"(?m)^tran ", control)) == 1, name
        assert len(re.findall(r"(?m)^run$", control)) == netlist and not re.search(r"(?m)^run$", text.replace(control, "")), name
        assert re.search(r"(?m)^wrdata vout.txt v\(vout\) v\(xdut.ph\) .*v\(vdd\)$", control), name


def test_settle_stops_after_the_judged_steps_when_asked():
    spice = deck("settle")
    assert spice.stop() == pytest.approx(benches.SCHEDULES["settle"].stop)
    assert spice.stop(judged_only=1) == pytest.approx(benches.JUDGED_STOP)
    assert re.search(r"(?m)^\.param judged_only=0$", spice.text)


def test_drift_deck_follows_its_schedule():
    text = benches.drift_deck("* header", "cells.spice", "* top", 1.08, -40)
    spice, schedule = Deck(text), benches.SCHEDULES["drift"]
    assert spice.stop() == pytest.approx(schedule.stop)
    for conversion in schedule.conversions:
        for position in range(9):
            level = spice.pin(f"code{position}", conversion.load) > VDD / 2
            assert level == bool(stimulus.bit(conversion.code, position))
        assert spice.pin("load", conversion.load) > VDD / 2
        assert spice.pin("load", conversion.load + conversion.period) < VDD / 2
    for index, conversion in enumerate(schedule.conversions):
        at = spice_number(re.search(rf"(?m)^\.meas tran held_{index} find v\(vout\) at=(\S+)$", text)[1])
        assert conversion.held_from < at < conversion.held_from + 10 * conversion.period - 20e-9


def test_drift_deck_reads_supply_at_the_pin_and_senses_temperature():
    text = benches.drift_deck("* header", "cells.spice", "* top", 1.08, -40)
    assert re.search(r"(?m)^vsupply vdd_source 0 pwl\(0 0 50n \{vdd\}\)$", text)
    assert re.search(r"(?m)^rgrid vdd_source vdd 2$", text)
    assert re.search(r"(?m)^\.meas tran vdd_mean avg v\(vdd\) ", text)
    assert re.search(r"(?m)^itsense 0 tsense 1e-06$", text)
    assert re.search(r"(?m)^xtsense tsense 0 Rparasitic r=1e\+06$", text)
    assert re.search(r"(?m)^\.meas tran tsense_v avg v\(tsense\) ", text)


def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    folder = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    if not folder.is_dir():
        pytest.fail(f"{folder}: no such folder")
    return folder


def test_drift_sense_law_is_the_kits():
    models = kit_models()
    body = re.search(r"(?ims)^\.subckt Rparasitic .*?^\.ends", (models / "resistors_mod.lib").read_text())[0]
    assert float(re.search(r"(?i)\bTC1=(\S+)", body)[1]) == benches.SENSE_TC1
    assert float(re.search(r"(?i)\bTC2=(\S+)", body)[1]) == 0
    corners = re.findall(r"(?ims)^\.LIB (res_\w+)$(.*?)^\.ENDL", (models / "cornerRES.lib").read_text())
    plain = [(name, text) for name, text in corners if not name.endswith("_stat")]
    assert len(plain) >= 3
    for name, text in plain:
        assert float(re.search(r"(?m)^\s*\.param res_rpara\s*=\s*(\S+)", text)[1]) == 1.0, name


@pytest.mark.parametrize("temp", [-40, 125])
def test_drift_sense_reads_the_simulator_temperature(tmp_path, temp):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    deck = tmp_path / "sense.sp"
    deck.write_text(f"""sense
.lib {kit_models() / 'cornerRES.lib'} res_wcs
.temp {temp}
itsense 0 tsense {benches.SENSE_CURRENT:g}
xtsense tsense 0 Rparasitic r={benches.SENSE_RESISTANCE:g}
.tran 1n 10n uic
.meas tran tsense_v avg v(tsense) from=2n to=10n
.end
""")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    volts = float(re.search(r"(?m)^tsense_v\s*=\s*(\S+)", done.stdout)[1])
    assert drift.sensed_temperature(volts) == pytest.approx(temp, abs=0.01)


def test_drift_codes_never_step_over_half_scale():
    codes = [(0, 0)] + list(benches.DRIFT_CODES)
    values = [-magnitude if sign else magnitude for sign, magnitude in codes]
    assert max(abs(later - earlier) for earlier, later in zip(values, values[1:])) <= 255


def test_two_rate_schedule_has_series_clocks():
    schedule = benches.SCHEDULES["settle_fast"]
    segments = schedule.segments()
    assert [period for period, _, _ in segments] == [benches.TWENTY_MHZ, benches.TEN_MHZ]
    assert segments[0][2] == 78 and segments[1][2] is None
    lines = stimulus.clock_sources(schedule)
    assert lines[0] == "vclk0 clk_0 0 pulse(0 {vdd} 99.5n 1n 1n 24n 50n 78)"
    assert lines[1] == "vclk1 clk_drive clk_0 pulse(0 {vdd} 3999.5n 1n 1n 49n 100n)"


def signoff_run(tmp_path):
    """A copy of the recorded run folder, with the start and end of the untimed log one minute apart."""
    folder = tmp_path / "wincyc"
    shutil.copytree(ROOT / "tests" / "cases" / "signoff_run", folder)
    command = folder / "spec" / "stability" / "tt" / "run.log.cmd"
    os.utime(command, (1000.0, 1000.0))
    os.utime(command.with_name("run.log"), (1060.0, 1060.0))
    return folder


def test_cpu_table_per_bench_and_corner(tmp_path):
    header, rows, notes = cpu.table(signoff_run(tmp_path))
    assert header == ["Bench", "tt", "ss_cold", "ff_cold", "Runs", "CPU s"]
    table = {row[0]: row[1:] for row in rows}
    assert table["codes"] == ["20.0", "10.0", "stopped", "3", "572"]
    assert table["settle"] == ["20.0", "", "", "1", "292"]
    assert table["offset"] == ["21.0", "", "", "2", "60"]
    assert table["drift"] == ["20.0", "", "", "1", "108"]
    assert table["stability"] == ["n/a", "", "", "1", "60*"]
    assert "sequencer" not in table
    # the total row sums every run, the stopped one and the untimed one included
    assert table["total"][-2:] == ["8", f"{348 + 174 + 50 + 292.4 + 28.4 + 31.24 + 107.8 + 60:.0f}"]
    assert any("sequencer" in note for note in notes)
    assert any("codes at ff_cold" in note for note in notes)


def test_cpu_table_refuses_a_report_without_the_spec_check(tmp_path):
    folder = signoff_run(tmp_path)
    report = json.loads((folder / "report.json").read_text())
    del report["checks"]["spec"]["seconds"]
    (folder / "report.json").write_text(json.dumps(report))
    with pytest.raises(measure.MeasurementError, match="seconds"):
        cpu.table(folder)
    report["not_run"] = ["spec"]
    (folder / "report.json").write_text(json.dumps(report))
    with pytest.raises(measure.MeasurementError, match="did not run"):
        cpu.table(folder)
    (folder / "report.json").write_text("{ not json")
    with pytest.raises(measure.MeasurementError):
        cpu.table(folder)
    assert cpu.main(str(tmp_path / "absent")) == 1


def test_cpu_table_refuses_a_run_it_cannot_time(tmp_path):
    folder = signoff_run(tmp_path)
    (folder / "spec" / "stability" / "tt" / "run.log.cmd").unlink()
    with pytest.raises(measure.MeasurementError, match="no analysis time"):
        cpu.table(folder)
    folder = signoff_run(tmp_path / "again")
    (folder / "spec" / "settle" / "tt" / "run.log").unlink()
    with pytest.raises(measure.MeasurementError, match="has no log"):
        cpu.table(folder)


def test_cpu_reads_both_forms_of_a_transient():
    assert cpu.simulated_seconds("title\n.tran 0.5n 17.4u uic\n") == pytest.approx(17.4e-6)
    assert cpu.simulated_seconds("title\n.control\ntran 0.5n 2.45u uic\n.endc\n") == pytest.approx(2.45e-6)
    assert cpu.simulated_seconds("title\n.control\nac dec 40 1 10g\n.endc\n") is None
    assert cpu.analysis_seconds("Total analysis time (seconds) = 3\nTotal analysis time (seconds) = 7.5\n") == 7.5
    assert cpu.analysis_seconds("no time here") is None


def test_cpu_reads_a_stop_time_that_the_run_sets():
    deck = ".param judged_only=0\n.param stop={judged_only > 0.5 ? 17.5u : 33.5u}\n.tran 0.5n {stop} uic\n"
    assert cpu.simulated_seconds(deck) == pytest.approx(33.5e-6)
    # signoff sets a row's parameters again after the bench's own lines, and the last one counts
    assert cpu.simulated_seconds(deck + ".param judged_only=1.0\n") == pytest.approx(17.5e-6)
    assert cpu.simulated_seconds(".param judged_only=1\n" + deck) == pytest.approx(33.5e-6)
    with pytest.raises(measure.MeasurementError, match="no parameter"):
        cpu.simulated_seconds(".tran 0.5n {stop} uic\n")
    with pytest.raises(measure.MeasurementError, match="cannot read"):
        cpu.simulated_seconds(".param stop={2*half}\n.tran 0.5n {stop} uic\n")
    with pytest.raises(measure.MeasurementError, match="cannot read"):
        cpu.simulated_seconds(".tran 0.5n 3x uic\n")


def test_every_read_falls_inside_the_run():
    for name in ("settle", "settle_fast"):
        schedule = benches.SCHEDULES[name]
        assert schedule.conversions[-1].held_from + benches.REFERENCE_READ < schedule.stop - 5e-9
    # each settle run stops once the hold gate that ends its last interval has opened again, at most
    # 990 ns into that conversion, and simulates little more
    settle = benches.SCHEDULES["settle"]
    last_judged = post.judged_steps(settle.conversions)[-1]
    for last, stop in ((settle.conversions[-1], settle.stop), (last_judged, benches.JUDGED_STOP)):
        end = last.load + (post.REFRESHES + 1 if last is last_judged else 1) * benches.SLOT
        assert end + 990e-9 < stop < end + 1.01e-6
    # the +0 after the reset is held from 2 edges after the first edge that sees rst_n high, plus ten cycles
    reset = benches.SCHEDULES["reset_hold"]
    zero_held = (math.floor(benches.RESET_RISE / 100e-9) + 3) * 100e-9 + 10 * 100e-9
    assert zero_held + 20e-9 < reset.stop
    for name in ("codes", "drift"):
        schedule = benches.SCHEDULES[name]
        assert schedule.conversions[-1].load + benches.LATE < schedule.stop


def test_cpu_groups_samples_and_sweeps_under_their_corner():
    assert cpu.corner_of("tt_sample_12") == "tt"
    assert cpu.corner_of("ss_hot_seqdelay_5n") == "ss_hot"
    assert cpu.corner_of("ss_cold") == "ss_cold"
    assert cpu.corner_of("slow_hot_sample_2") == "slow_hot"
