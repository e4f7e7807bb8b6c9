#!/usr/bin/env python3
"""Curves of the datasheet from a signoff run of signoff/wincyc.toml: python3 scripts/datasheet_plots.py RUN OUT."""

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from wincyc import measure  # noqa: E402
from wincyc.benches import REFERENCE_READ, REFRESHES, SCHEDULES, SLOT  # noqa: E402
from wincyc.levels import LSB, parse_label  # noqa: E402
from wincyc.post import judged_steps  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
SIZE = (6.4, 3.6)


def codes_errors(run, corner):
    """Distance of each of the 16 codes from the endpoint line, from the codes bench's figures."""
    path = run / "spec" / "codes" / corner / "post.log"
    errors = {}
    for line in path.read_text().splitlines():
        match = re.match(r"error_([pm])(\d+)_lsb = (\S+)", line)
        if match:
            sign, magnitude = parse_label(("+" if match[1] == "p" else "-") + match[2])
            errors[-magnitude if sign else magnitude] = float(match[3])
    if len(errors) < 15:
        raise SystemExit(f"{path}: only {len(errors)} codes")
    return dict(sorted(errors.items()))


def model_codes(run, corner):
    path = run / "spec" / "model" / corner / "model_codes.csv"
    with open(path) as handle:
        return list(csv.DictReader(handle))


def transfer_error(run, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        errors = codes_errors(run, corner)
        axes.plot(list(errors), list(errors.values()), "o-", markersize=3, label=f"{corner} (extracted)")
    rows = model_codes(run, "tt")
    axes.plot([int(row["code"]) for row in rows], [float(row["inl_nominal_lsb"]) for row in rows],
              color="0.5", linewidth=0.8, label="tt, model without mismatch")
    axes.axhline(2, color="red", linewidth=0.8)
    axes.axhline(-2, color="red", linewidth=0.8)
    axes.set(xlabel="code", ylabel="error from endpoint line (LSB)", ylim=(-2.2, 2.2), xlim=(-260, 260))
    axes.legend(fontsize=7, loc="lower left", ncol=2)
    axes.grid(alpha=0.3)
    save(figure, out / "datasheet_transfer_error.png")


def linearity(run, out):
    """INL and DNL of every code from the model, at the 3-sigma mismatch corner of worst DNL."""
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    for corner in CORNERS:
        rows = model_codes(run, corner)
        upper.plot([int(row["code"]) for row in rows], [float(row["inl_mismatch_lsb"]) for row in rows],
                   linewidth=0.8, label=corner)
        steps = [row for row in rows if row["dnl_mismatch_lsb"]]
        lower.plot([int(row["code"]) for row in steps], [float(row["dnl_mismatch_lsb"]) for row in steps], linewidth=0.8)
    upper.set(ylabel="INL (LSB)")
    upper.legend(fontsize=7, ncol=4)
    lower.set(xlabel="code (DNL of the step to the next code)", ylabel="DNL (LSB)", xlim=(-260, 260))
    for axes in (upper, lower):
        axes.grid(alpha=0.3)
    save(figure, out / "datasheet_linearity.png")


def settling(run, out):
    """The settle bench's -255 to +255 step at tt through its refreshes, and vout against the value they hold."""
    rows = measure.read_table(run / "spec" / "settle" / "tt" / "vout.txt", 5)
    conversions = SCHEDULES["settle"].conversions
    conversion = next(later for earlier, later in zip(conversions, conversions[1:])
                      if (earlier.code, later.code) == ((1, 255), (0, 255)) and later in judged_steps(conversions))
    refreshed = [conversion.held_from + count * SLOT for count in range(1, REFRESHES + 1)]
    start, stop = conversion.load - 0.1e-6, refreshed[-1] + 0.88e-6
    times = [row[0] for row in rows if start <= row[0] <= stop]
    vout = [row[1] for row in rows if start <= row[0] <= stop]
    held = measure.interpolate([row[0] for row in rows], [row[1] for row in rows], refreshed[-1] + REFERENCE_READ)
    figure, (whole, close) = plt.subplots(1, 2, figsize=SIZE)
    whole.plot([1e6 * (time - conversion.load) for time in times], vout, linewidth=0.8)
    whole.set(xlabel="time from load (us)", ylabel="vout (V)")
    near = [(time, value) for time, value in zip(times, vout) if time >= conversion.load + 0.95e-6]
    close.plot([1e6 * (time - conversion.load) for time, _ in near], [(value - held) / LSB for _, value in near], linewidth=0.8)
    close.axhline(0.5, color="red", linewidth=0.8)
    close.axhline(-0.5, color="red", linewidth=0.8)
    close.axvline(1.0, color="0.5", linewidth=0.8, linestyle="--")
    for time in refreshed:
        close.axvline(1e6 * (time - conversion.load), color="0.5", linewidth=0.8, linestyle=":")
    close.set(xlabel="time from load (us)", ylabel="vout - refreshed value (LSB)", ylim=(-2, 2))
    for axes in (whole, close):
        axes.grid(alpha=0.3)
    save(figure, out / "datasheet_settling.png")


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"wrote {path}")


def main():
    parser = argparse.ArgumentParser(description="write the datasheet's curves from a signoff run")
    parser.add_argument("run", type=Path, help="the run's folder, such as build/signoff/wincyc")
    parser.add_argument("out", type=Path, help="folder for the PNG files")
    arguments = parser.parse_args()
    try:
        transfer_error(arguments.run, arguments.out)
        linearity(arguments.run, arguments.out)
        settling(arguments.run, arguments.out)
    except (OSError, KeyError, ValueError, measure.MeasurementError) as error:
        raise SystemExit(f"datasheet plots: {error}")


if __name__ == "__main__":
    main()
