import dataclasses

CYCLES = 10
EDGE = 1e-9
FIRST_EDGE = 100e-9
RELEASE = 150e-9
FIRST_LOAD = 500e-9


@dataclasses.dataclass(frozen=True)
class Conversion:
    code: tuple
    load: float
    period: float

    @property
    def held_from(self):
        return self.load + CYCLES * self.period

    @property
    def next_code_time(self):
        """The following code is set up a quarter period after the middle of this conversion."""
        return self.load + (CYCLES / 2 + 0.25) * self.period


@dataclasses.dataclass(frozen=True)
class Schedule:
    """Loads and clock rates that a deck's sources follow, one load a conversion."""

    conversions: tuple
    stop: float
    release: float = RELEASE

    @property
    def strobe(self):
        """load is high this long either side of its edge, a quarter of the shortest period."""
        return min(conversion.period for conversion in self.conversions) / 4

    def segments(self):
        """(period, first rising edge, pulses) of each clock rate in order; the last rate runs to the end."""
        found, start = [], FIRST_EDGE
        for position, conversion in enumerate(self.conversions):
            if position + 1 == len(self.conversions):
                found.append((conversion.period, start, None))
            elif self.conversions[position + 1].period != conversion.period:
                pulses = int(round((conversion.held_from - start) / conversion.period))
                found.append((conversion.period, start, pulses))
                start += pulses * conversion.period
        return found


def back_to_back(segments, stop, first_load=FIRST_LOAD, release=RELEASE):
    """segments: (period, codes). Each load falls on the edge that ends the previous hold cycle."""
    conversions, load = [], first_load
    for period, codes in segments:
        for code in codes:
            conversions.append(Conversion(code, load, period))
            load += CYCLES * period
    return Schedule(tuple(conversions), stop, release)


def number(seconds):
    """Seconds as ngspice reads them, in ns."""
    return f"{seconds * 1e9:.6g}n"


def clock_sources(schedule):
    """One PULSE source a clock rate, in series, so that clk_drive carries every edge."""
    lines, node = [], "0"
    segments = schedule.segments()
    for count, (period, first, pulses) in enumerate(segments):
        out = "clk_drive" if count == len(segments) - 1 else f"clk_{count}"
        shape = f"0 {{vdd}} {number(first - EDGE / 2)} 1n 1n {number(period / 2 - EDGE)} {number(period)}"
        lines.append(f"vclk{count} {out} {node} pulse({shape}{'' if pulses is None else f' {pulses}'})")
        node = out
    return lines


def steps(changes):
    """PWL points of a logic level: changes are (time, level) with 1 ns edges."""
    points, level = [f"0 {'{vdd}' if changes[0][1] else '0'}"], changes[0][1]
    for time, new in changes[1:]:
        if new != level:
            points.append(f"{number(time - EDGE / 2)} {'{vdd}' if level else '0'}")
            points.append(f"{number(time + EDGE / 2)} {'{vdd}' if new else '0'}")
            level = new
    return " ".join(points)


def bit(code, position):
    sign, magnitude = code
    return sign if position == 8 else (magnitude >> position) & 1


def logic_sources(schedule):
    """rst_n, load strobes and code[8:0], each a one-line PWL source."""
    lines = [f"vrst rst_drive 0 pwl({steps([(0.0, 0), (schedule.release, 1)])})"]
    strobes = [(0.0, 0)]
    for conversion in schedule.conversions:
        strobes += [(conversion.load - schedule.strobe, 1), (conversion.load + schedule.strobe, 0)]
    lines.append(f"vload load_drive 0 pwl({steps(strobes)})")
    for position in range(9):
        changes = [(0.0, bit(schedule.conversions[0].code, position))]
        changes += [(previous.next_code_time, bit(conversion.code, position))
                    for previous, conversion in zip(schedule.conversions, schedule.conversions[1:])]
        lines.append(f"vcode{position} code{position}_drive 0 pwl({steps(changes)})")
    return lines
