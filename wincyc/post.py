"""Figures from a whole-circuit bench's run folder: python3 -m wincyc.post BENCH [FOLDER]."""

import os
import sys
from pathlib import Path

from . import measure
from .benches import PHASE_PROBES, SLOW, plans
from .levels import LSB, VM, label

EARLY_WINDOW = 10e-9


def codes(folder):
    held = measure.read_held((folder / "run.log").read_text())
    wanted = {conversion.code for conversion in plans()["codes"].conversions}
    if missing := sorted(wanted - set(held)):
        raise measure.MeasurementError(f"no held output for {', '.join(label(*code) for code in missing)}")
    figures = measure.static_figures(held)
    for code in sorted(figures["errors"], key=lambda code: (code[1], code[0])):
        print(f"error_{label(*code).replace('+', 'p').replace('-', 'm')}_lsb = {figures['errors'][code]:.4f}")
    print(f"worst code {label(*figures['worst_code'])}")
    for name in ("max_error_lsb", "gain_error_lsb", "offset_mv", "mirror_error_lsb"):
        print(f"{name} = {figures[name]:.4f}")


def settle(folder, name):
    plan = plans()[name]
    rows = measure.read_table(folder / "vout.txt", 2)
    times, vout, summing = [row[0] for row in rows], [row[1] for row in rows], [row[2] for row in rows]
    references = {}
    for index, conversion in enumerate(plan.conversions):
        if conversion.period == SLOW:
            references[conversion.code] = measure.interpolate(times, vout, plan.held_time(index))
    measure.check_span(references)
    worst, where = -1.0, None
    for index, conversion in enumerate(plan.conversions):
        if conversion.period == SLOW:
            continue
        if conversion.code not in references:
            raise measure.MeasurementError(f"no slow reference for {label(*conversion.code)}")
        start, stop = plan.window(index)
        error = measure.window_error(times, vout, start, stop, references[conversion.code]) / LSB
        print(f"error_{index}_{label(*conversion.code).replace('+', 'p').replace('-', 'm')}_lsb = {error:.4f}")
        if error > worst:
            worst, where = error, conversion
    print(f"worst step to {label(*where.code)} loaded at {where.load * 1e9:.0f} ns")
    print(f"lowest_summing_node_v = {min(summing):.4f}")
    print(f"error_lsb = {worst:.4f}")


def injection(folder):
    """Equivalent offset added in each bit cycle: e(k+1) = e(k)/2 + delta, read from the amplifier output at code zero."""
    values = measure.read_named((folder / "run.log").read_text(), [f"o_{cycle}" for cycle in range(1, 8)] + ["o_vm"])
    errors = [values[f"o_{cycle}"] - values["o_vm"] for cycle in range(1, 8)]
    deltas = [later - earlier / 2 for earlier, later in zip(errors, errors[1:])]
    for cycle, delta in enumerate(deltas, 2):
        print(f"delta_{cycle}_mv = {delta * 1e3:.4f}")
    # the first cycles still carry the reset's own error, halved each time
    print(f"injection_per_cycle_mv = {sum(deltas[-4:]) / 4 * 1e3:.4f}")


def refresh(folder):
    """Largest move of the held output over the refreshes that follow one load."""
    plan = plans()["refresh"]
    rows = measure.read_table(folder / "vout.txt", 2)
    times, vout = [row[0] for row in rows], [row[1] for row in rows]
    start = plan.conversions[0].held_from
    first = measure.interpolate(times, vout, start + 20e-9)
    measure.check_span({(0, 255): 2 * VM - first, (1, 255): first})
    error = measure.window_error(times, vout, start + 20e-9, plan.stop - 2e-9, first) / LSB
    print(f"refreshes = {int((plan.stop - start) / (10 * plan.conversions[0].period))}")
    print(f"refresh_error_lsb = {error:.4f}")


def phase_order(folder):
    rows = measure.read_table(folder / "phases.txt", len(PHASE_PROBES))
    times = [row[0] for row in rows]
    waves = {probe: [row[1 + index] for row in rows] for index, probe in enumerate(PHASE_PROBES)}
    threshold = max(max(wave) for wave in waves.values()) / 2
    if threshold < 0.3:
        raise measure.MeasurementError("the phases never reach a logic high")
    ends = measure.edges(times, waves["p2e"], threshold, rising=False)
    if len(ends) < 8:
        raise measure.MeasurementError(f"only {len(ends)} falling edges of p2e")
    early = 0
    for probe in PHASE_PROBES[1:]:
        moved = measure.edges(times, waves[probe], threshold, True) + measure.edges(times, waves[probe], threshold, False)
        count = measure.early_edges(ends, moved, EARLY_WINDOW)
        print(f"early_{probe} = {count}")
        early += count
    print(f"p2e_ends = {len(ends)}")
    print(f"early_edges = {early}")


def main(arguments):
    bench = arguments[0]
    folder = Path(arguments[1] if len(arguments) > 1 else os.environ["SIGNOFF_DIR"])
    try:
        if bench == "codes":
            codes(folder)
        elif bench.startswith("settle"):
            settle(folder, bench)
        elif bench == "injection":
            injection(folder)
        elif bench == "refresh":
            refresh(folder)
        elif bench.startswith("phase_order"):
            phase_order(folder)
        else:
            raise measure.MeasurementError(f"no figures are defined for bench {bench}")
    except measure.MeasurementError as error:
        print(f"no figure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
