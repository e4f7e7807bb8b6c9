"""Phase order of wincyc_phases from the phases bench: python3 -m wincyc.phase_order [FOLDER]."""

import os
import sys
from pathlib import Path

from .measure import MeasurementError, edges, read_table

COLUMNS = ["clk", "p1e", "p1", "p2e", "p2", "pre", "pr", "selp", "selm", "ph"]
WINDOW = 10e-9
HOLD_CYCLE_START = 900e-9


def read_waves(path):
    """Columns of ngspice's wrdata with wr_singlescale: time, then one column a probe."""
    rows = read_table(path, len(COLUMNS))
    return [row[0] for row in rows], {name: [row[1 + index] for row in rows] for index, name in enumerate(COLUMNS)}


def high_intervals(times, values, threshold):
    rises = edges(times, values, threshold, True)
    falls = edges(times, values, threshold, False)
    if values[0] >= threshold:
        rises = [times[0]] + rises
    intervals = []
    for start in rises:
        ends = [fall for fall in falls if fall > start]
        intervals.append((start, ends[0] if ends else times[-1]))
    return intervals


def early(references, followers, window=WINDOW):
    """Follower edges that come inside the window before a reference edge they must follow."""
    return sum(1 for edge in followers if any(ref - window <= edge < ref for ref in references))


def gaps(first, second):
    """Smallest distance between a high interval of one group and one of the other; negative is overlap."""
    smallest, overlaps = None, 0
    for start_a, end_a in first:
        for start_b, end_b in second:
            gap = max(start_b - end_a, start_a - end_b)
            if gap <= 0:
                overlaps += 1
            smallest = gap if smallest is None else min(smallest, gap)
    if smallest is None:
        raise MeasurementError("a phase group never goes high")
    return smallest, overlaps


def figures(times, waves):
    threshold = max(max(wave) for wave in waves.values()) / 2
    if threshold < 0.3:
        raise MeasurementError("the phases never reach a logic high")
    rise = {name: edges(times, wave, threshold, True) for name, wave in waves.items()}
    fall = {name: edges(times, wave, threshold, False) for name, wave in waves.items()}
    for name, least in (("p1e", 10), ("p2e", 8), ("pre", 2), ("ph", 1), ("clk", 10)):
        if len(fall[name]) < least:
            raise MeasurementError(f"only {len(fall[name])} falling edges of {name}")

    # bottom-plate order at the end of each phase
    phase1_ends = fall["p1e"]
    phase2_ends = fall["p2e"] + fall["pre"]
    count = early(phase1_ends, fall["p1"] + fall["selp"] + fall["selm"])
    count += early(phase2_ends, fall["p2"] + fall["pr"] + fall["selp"] + fall["selm"] + rise["ph"])

    # non-overlap
    intervals = {name: high_intervals(times, waves[name], threshold) for name in COLUMNS}
    phase1 = intervals["p1e"] + intervals["p1"]
    phase2 = intervals["p2e"] + intervals["p2"] + intervals["pre"] + intervals["pr"]
    gap, overlaps = gaps(phase1, phase2)
    select_gap, select_overlaps = gaps(intervals["selp"], intervals["selm"])

    # hold gate opening, against the clk edge that started its hold cycle
    late, openings = 0, []
    for close, opening in intervals["ph"]:
        starts = [edge for edge in rise["clk"] if edge <= close]
        following = [edge for edge in rise["p1e"] if edge > close + 50e-9]
        if not starts or not following or opening >= times[-1]:
            raise MeasurementError(f"hold interval from {close:.4g} s is not inside the run")
        if opening > following[0]:
            late += 1
        openings.append(opening - starts[-1] + HOLD_CYCLE_START)

    return {
        "early_edges": count,
        "overlaps": overlaps + select_overlaps,
        "late_openings": late,
        "min_gap_ns": min(gap, select_gap) * 1e9,
        "hold_open_min_ns": min(openings) * 1e9,
        "hold_open_ns": max(openings) * 1e9,
        "order_faults": count + overlaps + select_overlaps + late,
    }


def main(arguments):
    folder = Path(arguments[0] if arguments else os.environ["SIGNOFF_DIR"])
    try:
        results = figures(*read_waves(folder / "phases.txt"))
    except MeasurementError as error:
        print(f"no figure: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
