"""Figures from a whole-circuit bench's run folder: python3 -m wincyc.post BENCH [FOLDER]."""

import os
import sys
from pathlib import Path

from . import measure
from .benches import REFERENCE_READ, REFRESHES, SCHEDULES
from .levels import LSB, SPAN, ideal, label, tag as level_tag
from .stimulus import CYCLES

# vout is read this long before the hold gate opens, and this long after it opened for the held value
BEFORE_OPENING = 1e-9
AFTER_OPENING = 25e-9
# a window ends this long before the next hold gate closes, so the closing edge stays out of it
CLOSING_MARGIN = 2e-9


class Waves:
    """Columns of vout.txt: time, vout, v(xdut.ph), v(xdut.phw), the bench's own probes, v(vdd) last.

    A hold window closes with whichever gate closes first (the wide gate, in a write) and opens with
    the narrow gate ph, which opens last.
    """

    def __init__(self, folder, names):
        rows = measure.read_table(Path(folder) / "vout.txt", len(names) + 4)
        self.times = [row[0] for row in rows]
        self.vout = [row[1] for row in rows]
        middle = [row[-1] / 2 for row in rows]
        ph, wide = [row[2] for row in rows], [row[3] for row in rows]
        self.closings = sorted(measure.edges(self.times, ph, middle, rising=True)
                               + measure.edges(self.times, wide, middle, rising=True))
        self.openings = measure.edges(self.times, ph, middle, rising=False)
        # A gate starts to open as its drive falls through 90 % of the supply. Its edge moves o by
        # millivolts before the drive is halfway down, so o is read before this point.
        high = [row[-1] * 0.9 for row in rows]
        self.stops = sorted(measure.edges(self.times, ph, high, rising=False)
                            + measure.edges(self.times, wide, high, rising=False))
        self.probes = {name: [row[4 + index] for row in rows] for index, name in enumerate(names)}

    def at(self, time, values=None):
        return measure.interpolate(self.times, self.vout if values is None else values, time)

    def gate(self, conversion):
        """Hold window of a conversion's own hold cycle."""
        start = conversion.load + 8.5 * conversion.period
        return measure.hold_gate(self.closings, self.openings, start, conversion.held_from)


def tag(code):
    return level_tag(*code)


def run_log(folder):
    try:
        return (Path(folder) / "run.log").read_text()
    except OSError as error:
        raise measure.MeasurementError(f"cannot read the run log: {error.strerror}") from None


def codes(folder):
    held = measure.read_held(run_log(folder))
    wanted = {conversion.code for conversion in SCHEDULES["codes"].conversions}
    if missing := sorted(wanted - set(held)):
        raise measure.MeasurementError(f"no held output for {', '.join(label(*code) for code in missing)}")
    figures = measure.static_figures(held)
    for code in sorted(figures["errors"], key=lambda code: (code[1], code[0])):
        print(f"error_{tag(code)}_lsb = {figures['errors'][code]:.4f}")
    print(f"worst code {label(*figures['worst_code'])}")
    for name in ("max_error_lsb", "gain_error_lsb", "offset_mv", "mirror_error_lsb"):
        print(f"{name} = {figures[name]:.4f}")


FULL_SCALE = ((0, 255), (1, 255))
# (code before, code) of the steps whose tracking is read
TRACKED_STEPS = (((1, 255), (0, 255)), ((0, 255), (0, 0)), ((1, 255), (0, 0)))


def references_of(conversions):
    """Indices of the reference conversions: those at a slower clock where a bench has them, else
    each code converted right after itself."""
    rate = min(conversion.period for conversion in conversions)
    slower = [index for index, conversion in enumerate(conversions) if conversion.period != rate]
    if slower:
        return slower
    return [index for index, conversion in enumerate(conversions[1:], 1) if conversion.code == conversions[index - 1].code]


def settle(folder, name):
    schedule = SCHEDULES[name]
    waves = Waves(folder, ["s"])
    conversions = schedule.conversions
    rate = min(conversion.period for conversion in conversions)

    # references, read once they have held for a while
    references, reference_gates = {}, {}
    reference_indices = references_of(conversions)
    for index in reference_indices:
        conversion = conversions[index]
        references.setdefault(conversion.code, waves.at(conversion.held_from + REFERENCE_READ))
        reference_gates.setdefault(conversion.code, waves.gate(conversion))
    measure.check_span(references)
    if missing := sorted({conversion.code for conversion in conversions} - set(references)):
        raise measure.MeasurementError(f"no reference for {', '.join(label(*code) for code in missing)}")

    # every step at the bench's rate against its reference over its whole hold interval, which ends
    # where the next hold gate closes (a refresh's, after the last load)
    worst, where = -1.0, None
    for index, conversion in enumerate(conversions):
        if conversion.period != rate:
            continue
        if index + 1 < len(conversions):
            following = conversions[index + 1]
            if following.period != conversion.period:
                # the repeated last step: the clock slows after it, which stretches its hold interval
                continue
            stop = waves.gate(following)[0] - CLOSING_MARGIN
        else:
            start = conversion.load + (CYCLES + 8.5) * conversion.period
            closing = next((time for time in waves.closings if start < time <= schedule.stop), None)
            if closing is None:
                raise measure.MeasurementError(f"no refresh closes a hold gate after {label(*conversion.code)}")
            stop = closing - CLOSING_MARGIN
        error = measure.window_error(waves.times, waves.vout, conversion.held_from, stop, references[conversion.code]) / LSB
        print(f"error_{index}_{tag(conversion.code)}_lsb = {error:.4f}")
        if error > worst:
            worst, where = error, conversion

    # the held output after a full-scale step against the same code held after itself
    history = None
    if not any(conversions[index].period != rate for index in reference_indices):
        for index, conversion in enumerate(conversions[1:], 1):
            before = conversions[index - 1].code
            if before in FULL_SCALE and before != conversion.code:
                difference = abs(waves.at(conversion.held_from + REFERENCE_READ) - references[conversion.code]) / LSB
                print(f"history_{index}_{tag(conversion.code)}_lsb = {difference:.4f}")
                history = difference if history is None else max(history, difference)
        if history is None:
            raise measure.MeasurementError("no code follows a full-scale step")

    # overshoot while the gates track, from the start of the hold cycle to the narrow gate's opening;
    # the first conversion takes vout up from the power-up level, which the first_conversion bench judges
    largest = None
    for index, conversion in enumerate(conversions):
        if conversion.period != rate or index == 0:
            continue
        start = conversion.load + (CYCLES - 1) * conversion.period
        initial = waves.at(start)
        if abs(references[conversion.code] - initial) < measure.MIN_STEP:
            continue
        share = measure.overshoot(waves.times, waves.vout, start, waves.gate(conversion)[1], initial,
                                  references[conversion.code])
        print(f"overshoot_{index}_{tag(conversion.code)}_pct = {share * 100:.3f}")
        largest = share if largest is None else max(largest, share)
    if largest is None:
        raise measure.MeasurementError("no step large enough to judge an overshoot")

    # tracking when the last gate opens, on the -255 to +255 step and on the steps from full scale into VM
    tracked_steps = [index for index, conversion in enumerate(conversions[1:], 1)
                     if conversion.period == rate and (conversions[index - 1].code, conversion.code) in TRACKED_STEPS]
    if not any(conversions[index].code == (0, 255) for index in tracked_steps):
        raise measure.MeasurementError("no -255 to +255 step")
    tracking = 0.0
    for index in tracked_steps:
        step = conversions[index]
        opening = waves.gate(step)[1]
        tracked = waves.at(opening - BEFORE_OPENING)
        reference = waves.at(reference_gates[step.code][1] - BEFORE_OPENING)
        error = abs(tracked - reference) / LSB
        print(f"tracking_{index}_{tag(step.code)}_lsb = {error:.4f}")
        tracking = max(tracking, error)
        if step.code == (0, 255):
            print(f"hold_open_ns = {(opening - step.load) * 1e9:.2f}")
    print(f"tracking_lsb = {tracking:.4f}")

    summing = [value for time, value in zip(waves.times, waves.probes["s"]) if time >= conversions[0].load]
    print(f"worst step to {label(*where.code)} loaded at {where.load * 1e9:.0f} ns")
    print(f"lowest_summing_node_v = {min(summing):.4f}")
    print(f"overshoot_pct = {largest * 100:.3f}")
    if history is not None:
        print(f"history_lsb = {history:.4f}")
    print(f"error_lsb = {worst:.4f}")


def refresh(folder):
    """Largest move of the held output over the refreshes that follow each write, worst of the codes."""
    waves = Waves(folder, ["o"])
    worst = None
    for conversion in SCHEDULES["refresh"].conversions:
        name = tag(conversion.code)
        start = conversion.held_from + 20e-9
        stop = start + REFRESHES * CYCLES * conversion.period
        first = waves.at(start)
        if abs(first - ideal(*conversion.code)) > measure.SPAN_TOLERANCE * SPAN / 2:
            raise measure.MeasurementError(f"{label(*conversion.code)} is held at {first:.4f} V, off its level by over 0.5 % of the span")

        # each pedestal is the held vout against o just before the first gate stops conducting, the
        # wide gate in the write and the narrow one in a refresh, as the pedestal bench reads it
        closing, opening = waves.gate(conversion)
        for count in range(REFRESHES + 1):
            if count:
                after = opening + 5 * conversion.period
                closing, opening = measure.hold_gate(waves.closings, waves.openings, after, after + CYCLES * conversion.period)
            stopping = next((time for time in waves.stops if closing < time <= opening), None)
            if stopping is None:
                raise measure.MeasurementError(f"no gate drive of {label(*conversion.code)} falls through 90 % before {opening * 1e9:.1f} ns")
            output = waves.at(stopping - BEFORE_OPENING, waves.probes["o"])
            print(f"output_{name}_{count}_v = {output:.6f}")
            print(f"pedestal_{name}_{count}_mv = {(waves.at(opening + AFTER_OPENING) - output) * 1e3:.4f}")
        if opening > stop:
            raise measure.MeasurementError(f"refresh {REFRESHES} of {label(*conversion.code)} opened at {opening * 1e9:.1f} ns, after the window")

        error = measure.window_error(waves.times, waves.vout, start, stop, first) / LSB
        print(f"refresh_error_{name}_lsb = {error:.4f}")
        worst = error if worst is None else max(worst, error)

    print(f"refreshes = {REFRESHES}")
    print(f"refresh_error_lsb = {worst:.4f}")


def reset_hold(folder):
    """Held output after rst_n falls inside a tracking window, and after the +0 that follows the reset."""
    schedule = SCHEDULES["reset_hold"]
    reference, low, interrupted = schedule.conversions[1], schedule.conversions[2], schedule.conversions[3]
    waves = Waves(folder, ["vm"])
    held = waves.at(reference.held_from + REFERENCE_READ)
    measure.check_span({(0, 255): held, (1, 255): waves.at(low.held_from + REFERENCE_READ)})

    opening = waves.gate(interrupted)[1]
    print(f"hold_open_ns = {(opening - interrupted.load) * 1e9:.2f}")
    closing, zero_opening = measure.hold_gate(waves.closings, waves.openings, opening, schedule.stop)
    error = measure.window_error(waves.times, waves.vout, interrupted.held_from, closing - CLOSING_MARGIN, held)
    print(f"hold_after_reset_lsb = {error / LSB:.4f}")

    start = zero_opening + AFTER_OPENING
    middle = waves.at(start, waves.probes["vm"])
    error = measure.window_error(waves.times, waves.vout, start, schedule.stop - CLOSING_MARGIN, middle)
    print(f"zero_open_ns = {zero_opening * 1e9:.1f}")
    print(f"zero_after_reset_lsb = {error / LSB:.4f}")
    print(f"zero_after_reset_mv = {error * 1e3:.4f}")


def main(arguments):
    bench = arguments[0]
    folder = Path(arguments[1] if len(arguments) > 1 else os.environ["SIGNOFF_DIR"])
    figures = {"codes": codes, "refresh": refresh, "reset_hold": reset_hold,
               "settle": lambda folder: settle(folder, "settle"),
               "settle_fast": lambda folder: settle(folder, "settle_fast")}
    try:
        if bench not in figures:
            raise measure.MeasurementError(f"no figures are defined for bench {bench}")
        figures[bench](folder)
    except measure.MeasurementError as error:
        print(f"no figure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
