"""CPU time of each bench run of a signoff run folder: python3 -m wincyc.cpu build/signoff/wincyc."""

import re
import sys
from pathlib import Path

from .measure import NUMBER, MeasurementError

SCALES = {"": 1, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


def simulated_seconds(deck):
    match = re.search(rf"(?im)^\.tran\s+\S+\s+({NUMBER})([munp]?)", deck)
    if not match:
        raise MeasurementError("the deck has no .tran line")
    return float(match[1]) * SCALES[match[2].lower()]


def analysis_seconds(log):
    found = re.findall(rf"Total analysis time \(seconds\) = ({NUMBER})", log)
    if not found:
        raise MeasurementError("the log has no analysis time")
    return sum(map(float, found))


def table(folder):
    """(bench, run, CPU seconds, simulated microseconds) for each finished transient run under folder/spec."""
    rows = []
    for log in sorted(Path(folder, "spec").glob("*/*/*.log")):
        deck = log.with_suffix(".sp")
        try:
            text = log.read_text()
            if "simulation(s) aborted" in text:
                continue
            rows.append((log.parent.parent.name, log.parent.name, analysis_seconds(text), simulated_seconds(deck.read_text()) * 1e6))
        except (MeasurementError, OSError):
            continue
    if not rows:
        raise MeasurementError(f"no transient runs under {folder}/spec")
    return rows


def main(folder):
    totals = {}
    for bench, _, seconds, microseconds in table(folder):
        total = totals.setdefault(bench, [0, 0.0, 0.0])
        total[0] += 1
        total[1] += seconds
        total[2] += microseconds
    print("| Bench | Runs | CPU s | Simulated us | CPU s per us |")
    print("|---|---|---|---|---|")
    for bench, (runs, seconds, microseconds) in sorted(totals.items()):
        print(f"| {bench} | {runs} | {seconds:.0f} | {microseconds:.1f} | {seconds / microseconds:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/wincyc"))
