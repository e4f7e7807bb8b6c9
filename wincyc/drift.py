"""Drift bench: the whole circuit at the corners of supply and temperature, run from signoff as a command."""

import os
import re
import sys
from pathlib import Path

from . import measure
from .benches import DRIFT_CODES, drift_deck
from .levels import LSB, label, tag
from .ngspice import print_figures, run_deck, top_level

POINTS = [(1.08, -40), (1.08, 125), (1.32, -40), (1.32, 125), (1.2, 27)]
# the first +0 only brings vout to VM, so that no later step exceeds half scale
MEASURED = [1, 2, 3]


def point_header(header, vdd, temp):
    lines = [line for line in header.splitlines() if not re.match(r"(?i)\s*\.(temp\b|param\s+vdd\s*=)", line)]
    return "\n".join(lines + [f".temp {temp}", f".param vdd={vdd}"])


def point_name(vdd, temp):
    return f"{vdd:g}v_{temp:g}c".replace(".", "p").replace("-", "m")


def held_outputs(log):
    """Held outputs of the measured conversions, keyed by code, from a point's log."""
    names = [f"held_{index}" for index in MEASURED] + ["vdd_mean", "idd_ua"]
    values = measure.read_named(log, names)
    held = {DRIFT_CODES[index]: values[f"held_{index}"] for index in MEASURED}
    return held, values["vdd_mean"], values["idd_ua"]


def spreads(held_by_point):
    """Largest spread of each code's held output across the points, in LSB."""
    if len(held_by_point) < 2:
        raise measure.MeasurementError("drift needs two points or more")
    spread = {}
    for code in {DRIFT_CODES[index] for index in MEASURED}:
        values = []
        for point, held in held_by_point.items():
            if code not in held:
                raise measure.MeasurementError(f"no held output for {label(*code)} at {point}")
            values.append(held[code])
        spread[code] = measure.spread(values) / LSB
    return {"full_scale_drift_lsb": max(spread[(0, 255)], spread[(1, 255)]), "zero_drift_lsb": spread[(0, 0)]}


def run_point(folder, header, netlist, root, vdd, temp):
    name = f"drift_{point_name(vdd, temp)}"
    deck = drift_deck(point_header(header, vdd, temp), netlist, top_level(root), vdd, temp)
    return held_outputs(run_deck(folder, name, deck))


def main():
    folder, root = Path(os.environ["SIGNOFF_DIR"]), Path.cwd()
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    held_by_point = {}
    try:
        for vdd, temp in POINTS:
            held, vdd_mean, idd = run_point(folder, header, netlist, root, vdd, temp)
            point = point_name(vdd, temp)
            print(f"vdd_{point}_v = {vdd_mean:.4f}")
            print(f"idd_{point}_ua = {idd:.2f}")
            for code, value in held.items():
                print(f"held_{point}_{tag(*code)}_v = {value:.5f}")
            held_by_point[(vdd, temp)] = held
        figures = spreads(held_by_point)
    except measure.MeasurementError as error:
        print(f"no figure: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
