#!/usr/bin/env python3
"""Each block's shortest bench at the crossings in crossing/wincyc_crossing.toml."""
import argparse
import concurrent.futures
import subprocess
import sys
from pathlib import Path

CONFIG = "crossing/wincyc_crossing.toml"
BENCHES = ["startup", "stability", "phases", "pedestal", "offset"]
CORNERS = ["ss_cold", "ff_hot_low", "ss_cold_fast_passives", "ff_cold_slow_passives"]


def run(bench, corner, folder):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(folder / f"{bench}_{corner}")]
    if bench == "offset":
        command += ["--samples", "0"]
    result = subprocess.run(command, capture_output=True, text=True)
    lines = (result.stdout + result.stderr).strip().splitlines()
    return bench, corner, result.returncode, lines[0] if lines else "no output"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", default="build/crossing")
    arguments = parser.parse_args()
    folder = Path(arguments.out)
    folder.mkdir(parents=True, exist_ok=True)

    failed = 0
    with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
        jobs = [pool.submit(run, bench, corner, folder) for bench in BENCHES for corner in CORNERS]
        for job in jobs:
            bench, corner, status, line = job.result()
            failed += status != 0
            print(f"{bench:10} {corner:22} exit {status}: {line}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
