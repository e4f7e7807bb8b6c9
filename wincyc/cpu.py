"""CPU table of a whole signoff run for the verification record: python3 -m wincyc.cpu [build/signoff/wincyc]."""

import dataclasses
import json
import re
import sys
from pathlib import Path

from .measure import NUMBER, MeasurementError

SCALES = {"": 1, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
STOPPED = re.compile(r"(?i)timestep too small|simulation\(s\) aborted")


@dataclasses.dataclass
class Run:
    bench: str
    corner: str
    seconds: float
    microseconds: float | None
    elapsed: bool = False
    stopped: bool = False


VALUE = rf"({NUMBER})([munp]?)s?"


def value(text, deck, depth=0):
    """A number with an optional scale, a {name} set by the deck's last .param line for it, or
    {name > limit ? a : b}, the one expression a bench's stop time uses."""
    text = text.strip()
    if match := re.fullmatch(VALUE, text, re.I):
        return float(match[1]) * SCALES[match[2].lower()]
    braced = re.fullmatch(r"\{(.*)\}", text)
    if braced is None or depth > 4:
        raise MeasurementError(f"cannot read the stop time {text!r}")
    inner = braced[1].strip()
    if choice := re.fullmatch(r"(\w+)\s*>\s*(\S+)\s*\?\s*(\S+)\s*:\s*(\S+)", inner):
        name, limit, high, low = choice.groups()
        chosen = high if value("{" + name + "}", deck, depth + 1) > value(limit, deck, depth + 1) else low
        return value(chosen, deck, depth + 1)
    if not re.fullmatch(r"\w+", inner):
        raise MeasurementError(f"cannot read the stop time {text!r}")
    found = re.findall(rf"(?im)^\s*\.param\s+{inner}\s*=\s*(\{{[^}}]*\}}|\S+)", deck)
    if not found:
        raise MeasurementError(f"the deck sets no parameter {inner}")
    return value(found[-1], deck, depth + 1)


def simulated_seconds(deck):
    """Stop time of the deck's transient, from .tran or a control-block tran; None for a deck with none."""
    match = re.search(r"(?im)^\s*\.?tran\s+\S+\s+(\{[^}]*\}|\S+)", deck)
    return value(match[1], deck) if match else None


def analysis_seconds(log):
    """ngspice's analysis time, which it prints as a running total, so the last one counts."""
    found = re.findall(rf"Total analysis time \(seconds\) = ({NUMBER})", log)
    return float(found[-1]) if found else None


def read_report(folder):
    path = Path(folder) / "report.json"
    try:
        report = json.loads(path.read_text())
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path} is not JSON: {error}") from None
    for key in ("verdict", "checks", "not_run"):
        if key not in report:
            raise MeasurementError(f"{path} has no field {key}")
    if "spec" in report["not_run"] or "spec" not in report["checks"]:
        raise MeasurementError(f"{path}: the spec check did not run")
    if "seconds" not in report["checks"]["spec"]:
        raise MeasurementError(f"{path} has no field checks.spec.seconds")
    return report


def corner_of(run_name):
    """tt for tt, tt_sample_3 or tt_seqdelay_5n; a run folder of another corner keeps its own name."""
    known = [corner for corner in CORNERS if run_name == corner or run_name.startswith(corner + "_")]
    return max(known, key=len) if known else run_name.split("_sample_")[0]


def runs(folder):
    """One Run for each ngspice deck and its log under folder/spec/BENCH/RUN."""
    found = []
    benches = sorted(path for path in (Path(folder) / "spec").glob("*") if path.is_dir())
    if not benches:
        raise MeasurementError(f"no bench runs under {folder}/spec")
    for bench in benches:
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            for deck in sorted(run.glob("*.sp")):
                log = deck.with_suffix(".log")
                if not log.exists():
                    raise MeasurementError(f"{deck} has no log")
                text = log.read_text(errors="replace")
                seconds, elapsed = analysis_seconds(text), False
                if seconds is None:
                    command = log.with_name(log.name + ".cmd")
                    if not command.exists():
                        raise MeasurementError(f"{log} has no analysis time and {command.name} is missing")
                    seconds, elapsed = log.stat().st_mtime - command.stat().st_mtime, True
                length = simulated_seconds(deck.read_text())
                found.append(Run(bench.name, corner_of(run.name), seconds, None if length is None else length * 1e6,
                                 elapsed, bool(STOPPED.search(text))))
    return found


def untimed(folder):
    """Benches whose runs hold no ngspice deck, such as the sequencer's Icarus runs."""
    benches = [path for path in (Path(folder) / "spec").glob("*") if path.is_dir()]
    return sorted(bench.name for bench in benches if not any(bench.glob("*/*.sp")))


def per_microsecond(selected):
    """CPU seconds per simulated microsecond over the transient runs that ran to their end."""
    transient = [run for run in selected if run.microseconds]
    timed = [run for run in transient if not run.stopped]
    if not timed:
        return "stopped" if transient else "n/a"
    value = sum(run.seconds for run in timed) / sum(run.microseconds for run in timed)
    return f"{value:.1f}" + ("*" if any(run.elapsed for run in timed) else "")


def table(folder):
    report = read_report(folder)
    found = runs(folder)
    corners = CORNERS + sorted({run.corner for run in found} - set(CORNERS))
    corners = [corner for corner in corners if any(run.corner == corner for run in found)]
    header = ["Bench"] + corners + ["Runs", "CPU s"]
    rows = []
    for bench in sorted({run.bench for run in found}):
        mine = [run for run in found if run.bench == bench]
        cells = [bench]
        for corner in corners:
            here = [run for run in mine if run.corner == corner]
            cells.append(per_microsecond(here) if here else "")
        cells += [str(len(mine)), f"{sum(run.seconds for run in mine):.0f}" + ("*" if any(run.elapsed for run in mine) else "")]
        rows.append(cells)
    total = sum(run.seconds for run in found)
    rows.append(["total"] + [per_microsecond([run for run in found if run.corner == corner]) for corner in corners]
                + [str(len(found)), f"{total:.0f}"])
    notes = [f"The spec check took {report['checks']['spec']['seconds']:.0f} s of wall time; the runs above took {total:.0f} CPU s."]
    if any(run.elapsed for run in found):
        notes.append("* includes runs whose log gives no analysis time, timed from start to end of the log.")
    if stopped := sorted({f"{run.bench} at {run.corner}" for run in found if run.stopped}):
        notes.append(f"Stopped by ngspice, counted in CPU s but not per us: {', '.join(stopped)}.")
    if no_decks := untimed(folder):
        notes.append(f"Not timed, no ngspice deck in their runs: {', '.join(no_decks)}.")
    return header, rows, notes


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + rows:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}".rstrip() for cell in cells[1:]]
    return "\n".join(lines)


def main(folder):
    try:
        header, rows, notes = table(folder)
    except MeasurementError as error:
        print(f"no table: {error}", file=sys.stderr)
        return 1
    print(list_table(header, rows))
    print()
    print("\n".join(notes))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/wincyc"))
