import dataclasses

from .levels import label

EDGE = 1e-9
RESET_RELEASE = 250e-9
FIRST_EDGE = 300e-9
WARM_UP_EDGES = 2
CYCLES = 10


@dataclasses.dataclass
class Conversion:
    code: tuple
    load: float
    period: float

    @property
    def held_from(self):
        return self.load + CYCLES * self.period


@dataclasses.dataclass
class Schedule:
    """Conversions back to back, one load a conversion, each segment at its own clock period."""

    conversions: list
    edges: list
    stop: float

    def window(self, index, margin=2e-9):
        """Hold interval of a conversion: from its hold gate opening until the next hold gate closes."""
        this = self.conversions[index]
        if index + 1 < len(self.conversions):
            following = self.conversions[index + 1]
            closes = following.load + (CYCLES - 1) * following.period
        else:
            closes = this.held_from + (CYCLES - 1) * this.period
        return this.held_from, min(closes, self.stop) - margin

    def held_time(self, index):
        start, stop = self.window(index)
        return stop - 0.02 * (stop - start)


def schedule(segments, lead_edges=1, tail_periods=8.5):
    """segments: (period, [codes]). The first load edge comes lead_edges clock edges after FIRST_EDGE.

    The clock runs during reset, so the phase generator's latches hold known levels before the first conversion.
    """
    period = segments[0][0]
    edges, conversions = [FIRST_EDGE - count * period for count in range(WARM_UP_EDGES, -1, -1)], []
    for _ in range(lead_edges):
        edges.append(edges[-1] + period)
    for period, codes in segments:
        for code in codes:
            conversions.append(Conversion(code, edges[-1], period))
            for _ in range(CYCLES):
                edges.append(edges[-1] + period)
    last = conversions[-1]
    stop = last.held_from + tail_periods * last.period
    while edges[-1] + last.period < stop:
        edges.append(edges[-1] + last.period)
    return Schedule(conversions, edges, stop)


def clock_points(plan, vdd="vdd"):
    points = [(0.0, "0")]
    for index, edge in enumerate(plan.edges):
        period = plan.edges[index + 1] - edge if index + 1 < len(plan.edges) else plan.conversions[-1].period
        points += [(edge - EDGE / 2, "0"), (edge + EDGE / 2, vdd), (edge + period / 2 - EDGE / 2, vdd), (edge + period / 2 + EDGE / 2, "0")]
    return [point for point in points if point[0] <= plan.stop]


def step_points(changes, vdd="vdd"):
    """changes: (time, level 0 or 1), level held until the next change."""
    points, level = [(0.0, vdd if changes[0][1] else "0")], changes[0][1]
    for time, new in changes[1:]:
        if new != level:
            points += [(time - EDGE / 2, vdd if level else "0"), (time + EDGE / 2, vdd if new else "0")]
            level = new
    return points


def code_changes(plan, bit):
    """Each code is set up two periods after the previous load edge, so it is stable across its own."""
    changes, previous = [(0.0, 0)], None
    for conversion in plan.conversions:
        sign, magnitude = conversion.code
        value = sign if bit == 8 else (magnitude >> bit) & 1
        changes.append((previous.load + 2 * previous.period if previous else 20e-9, value))
        previous = conversion
    return changes


def pwl(name, node, points):
    lines = [f"{name} {node} 0 pwl("]
    for time, level in points:
        level = f"{{{level}}}" if not level[0].isdigit() else level
        lines.append(f"+ {time:.6g} {level}")
    lines.append("+ )")
    return "\n".join(lines)


def load_changes(plan, held):
    """load rises half a period before the first load edge and stays high, or falls after each load when not held."""
    changes = [(0.0, 0)]
    for conversion in plan.conversions[:1] if held else plan.conversions:
        changes.append((conversion.load - conversion.period / 2, 1))
        if not held:
            changes.append((conversion.load + conversion.period / 2, 0))
    return changes


def stimulus(plan, source_ohms=100, held_load=True):
    """Sources for clk, rst_n, load and code[8:0], each through its source impedance."""
    blocks = [
        pwl("vclk", "clk_drive", clock_points(plan)),
        pwl("vrst", "rst_drive", step_points([(0.0, 0), (RESET_RELEASE, 1)])),
        pwl("vload", "load_drive", step_points(load_changes(plan, held_load))),
    ]
    blocks += [pwl(f"vcode{bit}", f"code{bit}_drive", step_points(code_changes(plan, bit))) for bit in range(9)]
    pins = ["clk", "rst_n", "load"] + [f"code{bit}" for bit in range(9)]
    drives = ["clk_drive", "rst_drive", "load_drive"] + [f"code{bit}_drive" for bit in range(9)]
    blocks.append("\n".join(f"r{pin} {drive} {pin} {source_ohms}" for pin, drive in zip(pins, drives)))
    return "\n\n".join(blocks)


def names(plan):
    return [label(*conversion.code) for conversion in plan.conversions]
