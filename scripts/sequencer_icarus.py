import argparse
import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "wincyc_seq.sv"


def parse_arguments(description):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("folder", nargs="?", help="build folder, a temporary one if omitted")
    parser.add_argument("--rtl", default=str(RTL), help="sequencer source to test")
    return parser.parse_args()


def execute(command, **options):
    """Run a tool and return its completed process, or None if it is not installed."""
    try:
        return subprocess.run(command, capture_output=True, text=True, **options)
    except FileNotFoundError:
        sys.stderr.write(f"{command[0]} is not installed\n")
        return None


def run(testbench, figure, folder, rtl):
    """Run the testbench in folder and return the exit status for the script.

    The figure line goes to stdout, everything else the bench said goes to
    stderr and to run.log in the folder.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / (testbench.stem + ".vvp")
    log = folder / "run.log"
    image.unlink(missing_ok=True)

    build = execute(["iverilog", "-g2012", "-o", str(image), str(testbench), str(rtl)])
    if build is None:
        return 1
    log.write_text(build.stdout + build.stderr)
    if build.returncode != 0 or not image.exists():
        sys.stderr.write(build.stdout + build.stderr)
        sys.stderr.write(f"iverilog failed with status {build.returncode}\n")
        return 1

    simulation = execute(["vvp", "-n", str(image)], cwd=folder)
    if simulation is None:
        return 1
    with log.open("a") as handle:
        handle.write(simulation.stdout + simulation.stderr)

    pattern = re.compile(rf"^{figure} = (\d+)$", re.MULTILINE)
    found = pattern.findall(simulation.stdout)
    others = [line for line in simulation.stdout.splitlines()
              if not pattern.match(line)]
    garbled = [line for line in others if re.match(rf"\s*{figure}\b", line)]
    if others or simulation.stderr:
        sys.stderr.write("\n".join(others) + "\n" + simulation.stderr)

    if simulation.returncode != 0:
        sys.stderr.write(f"vvp failed with status {simulation.returncode}\n")
        return 1
    if garbled:
        sys.stderr.write(f"unreadable figure line: {garbled[0]!r}\n")
        return 1
    if len(found) != 1:
        sys.stderr.write(f"expected one '{figure} = N' line, found {len(found)}\n")
        return 1

    print(f"{figure} = {found[0]}")
    return 0


def main(testbench, figure, description):
    arguments = parse_arguments(description)
    if arguments.folder:
        return run(testbench, figure, arguments.folder, arguments.rtl)
    with tempfile.TemporaryDirectory(prefix="wincyc_seq_") as folder:
        return run(testbench, figure, folder, arguments.rtl)
