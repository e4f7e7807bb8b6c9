"""ngspice runs of the command benches, in signoff's run folder."""

import re
import subprocess
from pathlib import Path

from .measure import MeasurementError

FAILED = r"(?i)^\s*error|timestep too small|simulation\(s\) aborted|\bfailed\b"


def top_level(root):
    """The top-level subcircuit without its includes, whose blocks come from signoff's netlist."""
    text = (Path(root) / "design" / "wincyc.spice").read_text()
    text = re.sub(r"(?im)^\.include .*$", "", text)
    return text.replace("$ROOT", str(root))


def run_deck(folder, name, text):
    """Write NAME.sp, run it in batch and keep NAME.log; any ngspice error voids the run."""
    (folder / f"{name}.sp").write_text(text)
    command = ["ngspice", "-b", f"{name}.sp"]
    # the command line is written as the run starts, so that the CPU table can time a run whose
    # log gives no analysis time (AC, DC and noise) from it to the log, as it does signoff's runs
    (folder / f"{name}.log.cmd").write_text(f"cd {folder} && {' '.join(command)}\n")
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    problems = [line.strip() for line in log.splitlines() if re.search(FAILED, line)]
    if done.returncode or problems:
        raise MeasurementError(f"{name}: {(problems or ['ngspice exit code ' + str(done.returncode)])[0]}")
    return log


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
