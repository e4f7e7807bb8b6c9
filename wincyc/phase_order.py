"""Phase order of wincyc_phases from the phases bench: python3 -m wincyc.phase_order [FOLDER]."""

import ast
import operator
import os
import re
import sys
from pathlib import Path

from .measure import MeasurementError, edges, read_table

COLUMNS = ["clk", "p1e", "p1", "p2e", "p2", "pre", "pr", "selp", "selm", "ph", "phw"]
DECK = Path(__file__).resolve().parents[1] / "benches" / "phases.sp"
HOLD_CYCLE_START = 900e-9
HOLD_GATES = ("ph", "phw")

# nodes that the bench's sources drive
CLOCK = "clk_drive"
ENABLES = {"reset": "rst_cycle", "bit": "bit_cycle", "hold": "hold_cycle", "busy": "busy"}

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SPICE_NUMBER = re.compile(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", re.I)
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.USub: operator.neg, ast.UAdd: operator.pos}


def read_waves(path):
    """Columns of ngspice's wrdata with wr_singlescale: time, then one column a probe."""
    rows = read_table(path, len(COLUMNS))
    return [row[0] for row in rows], {name: [row[1 + index] for row in rows] for index, name in enumerate(COLUMNS)}


# stimulus of the deck

def evaluate(text, params, functions):
    """A SPICE expression or number, with the deck's parameters and .func functions."""
    source = SPICE_NUMBER.sub(lambda match: repr(float(match[1]) * SCALES.get((match[2] or "").lower(), 1)),
                              text.strip().strip("{}"))

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, float):
            return node.value
        if isinstance(node, ast.Name) and node.id.lower() in params:
            return params[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id.lower() in functions:
            names, body = functions[node.func.id.lower()]
            if len(names) != len(node.args):
                raise MeasurementError(f"{node.func.id} takes {len(names)} arguments: {text}")
            local = params | dict(zip(names, (walk(argument) for argument in node.args)))
            return evaluate(body, local, functions)
        raise MeasurementError(f"cannot evaluate {text!r}")

    try:
        return walk(ast.parse(source, mode="eval"))
    except (SyntaxError, ZeroDivisionError):
        raise MeasurementError(f"cannot evaluate {text!r}") from None


def deck_lines(text):
    """Lines of a deck with continuations joined, without its title and comments."""
    lines = []
    for line in text.splitlines()[1:]:
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasurementError("a continuation line opens the deck")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def stimulus(text):
    """Clock pulse, enable breakpoints and stop time of the phases bench."""
    # vdd is set by signoff's header, so a unit value stands in for it. An enable is read against half its own peak.
    params, functions, sources, stop = {"vdd": 1.0}, {}, {}, None
    lines = deck_lines(text)
    for line in lines:
        if match := re.match(r"(?i)\.param\s+(.*)", line):
            for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|[^\s{}]+)", match[1]):
                params[name.lower()] = evaluate(value, params, functions)
        elif match := re.match(r"(?i)\.func\s+(\w+)\s*\(([^)]*)\)\s*\{(.*)\}\s*$", line):
            functions[match[1].lower()] = ([name.strip().lower() for name in match[2].split(",")], match[3])
    for line in lines:
        if match := re.match(r"(?i)v\w*\s+(\S+)\s+0\s+(pwl|pulse)\s*\((.*)\)\s*$", line):
            words = re.findall(r"\{[^}]*\}|[^\s{}]+", match[3])
            sources[match[1].lower()] = (match[2].lower(), [evaluate(word, params, functions) for word in words])
        elif match := re.match(r"(?i)\.?tran\s+(\S+)\s+(\S+)", line):
            stop = evaluate(match[2], params, functions)
    if stop is None:
        raise MeasurementError("the deck has no transient analysis")
    if sources.get(CLOCK, ("",))[0] != "pulse" or len(sources[CLOCK][1]) < 7:
        raise MeasurementError(f"no pulse source drives {CLOCK}")
    enables = {}
    for name, node in ENABLES.items():
        kind, values = sources.get(node, ("", []))
        if kind != "pwl" or len(values) < 4 or len(values) % 2:
            raise MeasurementError(f"no pwl source drives {node}")
        enables[name] = list(zip(values[::2], values[1::2]))
    return sources[CLOCK][1], enables, stop


def level(points, time):
    for (start, low), (end, high) in zip(points, points[1:]):
        if start <= time <= end:
            return low if end == start else low + (high - low) * (time - start) / (end - start)
    return points[-1][1] if time > points[-1][0] else points[0][1]


def span(name, period):
    """Time after its edge in which a window belongs to that edge: half a period, or a hold gate's whole cycle."""
    return period if name in HOLD_GATES else period / 2


def expected_windows(text):
    """Opening clock edges of every window the stimulus asks for, per probe: (allowed, required).

    Phase 1 is clk high, and phase 2 clk low, each from the start of its clock edge. A hold gate's
    window belongs to the hold cycle's rising edge and may lie anywhere in that cycle, since in a
    refresh the narrow gate closes only in phase 2. The wide gate's windows are expected only in a
    conversion that a write started (busy high). The enables of a cycle are read as its clock
    falls, well after they moved on the rising edge. A window is required when its span ends
    inside the run, and allowed when its edge does.
    """
    (_, _, delay, rise, fall, width, period, *count), enables, stop = stimulus(text)
    if not period > 0:
        raise MeasurementError("the clock has no period")
    cycles = int(count[0]) if count and count[0] > 0 else int((stop - delay) / period) + 1
    rises = [delay + cycle * period for cycle in range(cycles)]
    falls = [edge + rise + width for edge in rises]
    peaks = {name: max(value for _, value in points) for name, points in enables.items()}
    if not all(peak > 0 for peak in peaks.values()):
        raise MeasurementError("an enable never goes high")

    def enabled(name, time):
        return level(enables[name], time) > peaks[name] / 2

    openings = {name: rises for name in ("clk", "p1e", "p1")}
    openings |= {name: [edge for edge in falls if enabled("bit", edge)] for name in ("p2e", "p2")}
    openings |= {name: [edge for edge in falls if enabled("reset", edge)] for name in ("pre", "pr")}
    openings["ph"] = [edge for edge, end in zip(rises, falls) if enabled("hold", end)]
    openings["phw"] = [edge for edge, end in zip(rises, falls) if enabled("hold", end) and enabled("busy", end)]
    return {name: ([edge for edge in starts if edge < stop],
                   [edge for edge in starts if edge + span(name, period) <= stop])
            for name, starts in openings.items()}, period


def read_deck(path=DECK):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None
    return expected_windows(text)


def owner(edges, start, end, length):
    """The first edge whose span (edge to edge + length) the window from start to end overlaps, or None."""
    return next((edge for edge in edges if start < edge + length and end > edge), None)


def check_windows(intervals, expected, period):
    """Hold gate windows that are missing, doubled or where the stimulus asks for none.

    Every required window must be present, and none may lie where the stimulus leaves its probe
    closed. A window belongs to the first edge whose span it overlaps, so that an early or late
    window still counts as present and the order checks judge its edges. A clock phase out of
    place means the stimulus and the waves do not pair up, so it fails the measurement.
    """
    faults = []
    for name, (allowed, required) in expected.items():
        taken, problems = set(), []
        for start, end in intervals[name]:
            edge = owner(allowed, start, end, span(name, period))
            if edge is None:
                problems.append(f"{name} opens at {start * 1e9:.1f} ns, where the stimulus opens no window")
            elif edge in taken:
                problems.append(f"{name} opens twice after the edge at {edge * 1e9:.1f} ns")
            else:
                taken.add(edge)
        if missing := [edge for edge in required if edge not in taken]:
            problems += [f"{name} has {len(required) - len(missing)} of {len(required)} windows, "
                         f"none after the edge at {edge * 1e9:.1f} ns" for edge in missing]
        if problems and name not in HOLD_GATES:
            raise MeasurementError(problems[0])
        faults += problems
    return faults


# figures of the waves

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


def low_intervals(times, values, threshold):
    return high_intervals(times, [-value for value in values], -threshold)


def early(references, followers):
    """Followers that end before a reference interval they overlap ends, one a pair."""
    return sum(1 for start, end in followers for first, last in references
               if start < last and first < end and end < last)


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


def figures(times, waves, expected, period):
    threshold = max(max(wave) for wave in waves.values()) / 2
    if threshold < 0.3:
        raise MeasurementError("the phases never reach a logic high")
    intervals = {name: high_intervals(times, waves[name], threshold) for name in COLUMNS}
    window_faults = check_windows(intervals, expected, period)
    for fault in window_faults:
        print(f"fault: {fault}", file=sys.stderr)
    rise = {name: edges(times, wave, threshold, True) for name, wave in waves.items()}

    # bottom-plate order: each late phase, select and hold gate closing stay until their early phase ends
    count = early(intervals["p1e"], intervals["p1"] + intervals["selp"] + intervals["selm"])
    count += early(intervals["p2e"] + intervals["pre"],
                   intervals["p2"] + intervals["pr"] + intervals["selp"] + intervals["selm"]
                   + low_intervals(times, waves["ph"], threshold) + low_intervals(times, waves["phw"], threshold))

    # non-overlap
    phase1 = intervals["p1e"] + intervals["p1"]
    phase2 = intervals["p2e"] + intervals["p2"] + intervals["pre"] + intervals["pr"]
    gap, overlaps = gaps(phase1, phase2)
    select_gap, select_overlaps = gaps(intervals["selp"], intervals["selm"])

    # hold gate opening before the next cycle's phase 1, and the narrow gate's against the clk edge
    # that started its hold cycle; a window in no hold cycle is judged in the cycle it closes in
    late, openings = 0, []
    for name in HOLD_GATES:
        for close, opening in intervals[name]:
            cycle = owner(expected["ph"][0], close, opening, period)
            starts = [edge for edge in rise["clk"] if edge <= (close if cycle is None else cycle + period / 2)]
            following = [edge for edge in rise["p1e"] if starts and edge > starts[-1] + period / 2]
            if not starts or not following or opening >= times[-1]:
                raise MeasurementError(f"{name} interval from {close:.4g} s is not inside the run")
            if opening > following[0]:
                late += 1
            if name == "ph":
                openings.append(opening - starts[-1] + HOLD_CYCLE_START)
    if not openings:
        raise MeasurementError("the hold gate never closes")

    return {
        "early_edges": count,
        "overlaps": overlaps + select_overlaps,
        "late_openings": late,
        "window_faults": len(window_faults),
        "min_gap_ns": min(gap, select_gap) * 1e9,
        "hold_open_min_ns": min(openings) * 1e9,
        "hold_open_ns": max(openings) * 1e9,
        "order_faults": count + overlaps + select_overlaps + late + len(window_faults),
    }


def main(arguments, deck=None):
    folder = Path(arguments[0] if arguments else os.environ["SIGNOFF_DIR"])
    try:
        # the run's own deck, whose header carries the sequencer delay it ran with
        results = figures(*read_waves(folder / "phases.txt"), *read_deck(deck or folder / "run.sp"))
    except MeasurementError as error:
        print(f"no figure: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
