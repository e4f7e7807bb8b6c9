"""Drift bench: the whole circuit at the corners of supply and temperature, run from signoff as a command."""

import os
import re
import sys
from pathlib import Path

from . import measure
from .benches import DRIFT_CODES, SENSE_CURRENT, SENSE_RESISTANCE, SENSE_TC1, SENSE_TNOM, drift_deck
from .levels import LSB, label, tag
from .ngspice import print_figures, run_deck, top_level

POINTS = [(1.08, -40), (1.08, 125), (1.32, -40), (1.32, 125), (1.2, 27)]
# the first +0 only brings vout to VM, so that no later step exceeds half scale
MEASURED = [1, 2, 3]

# a point's readings must match its set point within these: the supply within 1 %, far above the
# grid's drop of about 1 mV and far below the 10 % between points, and the sensed temperature within 1 C
SUPPLY_TOLERANCE = 0.01
TEMPERATURE_TOLERANCE = 1.0


def point_header(header, vdd, temp):
    lines = [line for line in header.splitlines() if not re.match(r"(?i)\s*\.(temp\b|param\s+vdd\s*=)", line)]
    return "\n".join(lines + [f".temp {temp}", f".param vdd={vdd}"])


def point_name(vdd, temp):
    return f"{vdd:g}v_{temp:g}c".replace(".", "p").replace("-", "m")


def sensed_temperature(volts):
    """Temperature from the sense resistor's voltage, by the kit's linear law."""
    ratio = volts / (SENSE_CURRENT * SENSE_RESISTANCE)
    if not ratio > 0:
        raise measure.MeasurementError(f"temperature sense at {volts} V")
    return SENSE_TNOM + (ratio - 1) / SENSE_TC1


def held_outputs(log):
    """Held outputs of the measured conversions, keyed by code, and the readings of supply, temperature and current."""
    names = [f"held_{index}" for index in MEASURED] + ["vdd_mean", "tsense_v", "idd_ua"]
    values = measure.read_named(log, names)
    held = {DRIFT_CODES[index]: values[f"held_{index}"] for index in MEASURED}
    readings = {"vdd": values["vdd_mean"], "temp": sensed_temperature(values["tsense_v"]), "idd": values["idd_ua"]}
    return held, readings


def check_point(vdd, temp, readings):
    """Readings of a point against its set point; a point that ran elsewhere gives no figure."""
    if not abs(readings["vdd"] - vdd) <= SUPPLY_TOLERANCE * vdd:
        raise measure.MeasurementError(f"the {vdd:g} V, {temp:g} C point read {readings['vdd']:.4f} V at the supply pin")
    if not abs(readings["temp"] - temp) <= TEMPERATURE_TOLERANCE:
        raise measure.MeasurementError(f"the {vdd:g} V, {temp:g} C point sensed {readings['temp']:.2f} C")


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
    held, readings = held_outputs(run_deck(folder, name, deck))
    check_point(vdd, temp, readings)
    return held, readings


def main():
    folder, root = Path(os.environ["SIGNOFF_DIR"]), Path.cwd()
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    held_by_point, lines = {}, []
    try:
        for vdd, temp in POINTS:
            held, readings = run_point(folder, header, netlist, root, vdd, temp)
            point = point_name(vdd, temp)
            lines.append(f"vdd_{point}_v = {readings['vdd']:.4f}")
            lines.append(f"temp_{point}_c = {readings['temp']:.2f}")
            lines.append(f"idd_{point}_ua = {readings['idd']:.2f}")
            lines += [f"held_{point}_{tag(*code)}_v = {value:.5f}" for code, value in held.items()]
            held_by_point[(vdd, temp)] = held
        figures = spreads(held_by_point)
    except measure.MeasurementError as error:
        print(f"no figure: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
