"""Drift bench: the whole circuit at the corners of supply and temperature, run from signoff as a command."""

import os
import re
import subprocess
import sys
from pathlib import Path

from . import measure, stimulus
from .benches import TEN_MHZ, fixture
from .levels import LSB, label

POINTS = [(1.08, -40), (1.08, 125), (1.32, -40), (1.32, 125), (1.2, 27)]
CODES = [(0, 255), (1, 255), (0, 0)]


def plan():
    return stimulus.schedule([(TEN_MHZ, CODES)], tail_periods=2)


def top_level(root):
    """The top-level subcircuit without its includes, whose blocks come from signoff's netlist."""
    text = (Path(root) / "design" / "wincyc.spice").read_text()
    text = re.sub(r"(?im)^\.include .*$", "", text)
    return text.replace("$ROOT", str(root))


def point_header(header, vdd, temp):
    lines = [line for line in header.splitlines() if not re.match(r"(?i)\s*\.(temp\b|param\s+vdd\s*=)", line)]
    return "\n".join(lines + [f".temp {temp}", f".param vdd={vdd}"])


def deck(header, netlist, root, vdd, temp):
    schedule = plan()
    body = fixture().replace(".include ../design/wincyc.spice", "")
    return "\n\n".join([
        f"wincyc drift point at {vdd} V and {temp} C",
        point_header(header, vdd, temp),
        f'.include "{netlist}"',
        top_level(root),
        body,
        stimulus.stimulus(schedule),
        f".tran 0.5n {schedule.stop:.6g} uic\n.save v(vout)\n" + "\n".join(_held_measures(schedule)),
    ]) + "\n.end\n"


def _held_measures(schedule):
    return [f".meas tran v_{label(*conversion.code).replace('+', 'p').replace('-', 'm')} find v(vout) at={schedule.held_time(index):.6g}"
            for index, conversion in enumerate(schedule.conversions)]


def spreads(held_by_point):
    """Largest spread of each code's held output across the points, in LSB."""
    if len(held_by_point) < 2:
        raise measure.MeasurementError("drift needs two points or more")
    spread = {}
    for code in CODES:
        values = []
        for point, held in held_by_point.items():
            if code not in held:
                raise measure.MeasurementError(f"no held output for {label(*code)} at {point}")
            values.append(held[code])
        spread[code] = (max(values) - min(values)) / LSB
    return {"full_scale_drift_lsb": max(spread[(0, 255)], spread[(1, 255)]), "zero_drift_lsb": spread[(0, 0)]}


def main():
    folder, root = Path(os.environ["SIGNOFF_DIR"]), Path.cwd()
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    held_by_point = {}
    for vdd, temp in POINTS:
        name = f"drift_{vdd:g}v_{temp:g}c".replace("-", "m")
        (folder / f"{name}.sp").write_text(deck(header, netlist, root, vdd, temp))
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
        log = done.stdout + done.stderr
        (folder / f"{name}.log").write_text(log)
        problems = [line for line in log.splitlines() if re.search(r"(?i)^\s*error|timestep too small|simulation\(s\) aborted", line)]
        if done.returncode or problems:
            print(f"ngspice failed at {vdd} V, {temp} C: {(problems or ['exit code ' + str(done.returncode)])[0]}", file=sys.stderr)
            return 1
        try:
            held = measure.read_held(log)
        except measure.MeasurementError as error:
            print(f"no figure at {vdd} V, {temp} C: {error}", file=sys.stderr)
            return 1
        for code in CODES:
            if code in held:
                print(f"point {vdd:g} V {temp:g} C: {label(*code)} held at {held[code]:.5f} V")
        held_by_point[(vdd, temp)] = held
    try:
        figures = spreads(held_by_point)
    except measure.MeasurementError as error:
        print(f"no figure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
