"""Figures from a whole-circuit bench's run folder: python3 -m wincyc.post BENCH [FOLDER]."""

import os
import re
import sys
from pathlib import Path

from . import measure
from .benches import JUDGED_STOP, REFERENCE_READ, REFRESHES, SCHEDULES, slot_of
from .levels import LSB, SPAN, ideal, label, tag as level_tag
from .stimulus import CYCLES, EDGE, Conversion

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
# the move over the refreshes counts from this long into the write's hold interval
REFRESH_FROM = 20e-9
# a judged step held this far from its ideal level is a stuck or misrouted output, not a settling error
LEVEL_TOLERANCE = measure.SPAN_TOLERANCE * SPAN


def references_of(conversions):
    """Indices of the reference conversions: those at a slower clock where a bench has them, else
    each code written right after a write or refresh of itself."""
    rate = min(conversion.period for conversion in conversions)
    slower = [index for index, conversion in enumerate(conversions) if conversion.period != rate]
    if slower:
        return slower
    return [index for index, conversion in enumerate(conversions[1:], 1) if conversion.code == conversions[index - 1].code]


def judged_steps(conversions):
    """Writes that the sequencer refreshes REFRESHES times before the next write."""
    return [conversion for conversion, following in zip(conversions, conversions[1:])
            if slot_of(following) - slot_of(conversion) == REFRESHES + 1]


def read_judged_only(folder):
    """judged_only as the run set it, from the last .param line of its deck."""
    path = Path(folder) / "run.sp"
    try:
        text = path.read_text()
    except OSError as error:
        raise measure.MeasurementError(f"cannot read {path}: {error.strerror}") from None
    found = re.findall(r"(?im)^\s*\.param\s+judged_only\s*=\s*(\S*)", text)
    if not found:
        raise measure.MeasurementError(f"{path} does not set judged_only")
    if not re.fullmatch(measure.NUMBER, found[-1]) or float(found[-1]) not in (0, 1):
        raise measure.MeasurementError(f"{path} sets judged_only to {found[-1]!r}, not 0 or 1")
    return float(found[-1]) == 1


def next_closing(waves, conversion):
    """Where the hold gate of the conversion after this one closes, a write's or a refresh's."""
    start = conversion.held_from + 8.5 * conversion.period
    closing = next((time for time in waves.closings if time > start), None)
    if closing is None or closing > conversion.held_from + CYCLES * conversion.period:
        raise measure.MeasurementError(f"no hold gate closes after {label(*conversion.code)} held from {conversion.held_from * 1e9:.0f} ns")
    return closing


def settle(folder):
    schedule = SCHEDULES["settle"]
    conversions = schedule.conversions
    judged_only = read_judged_only(folder)
    waves = Waves(folder, ["s"])
    stop = JUDGED_STOP if judged_only else schedule.stop
    if waves.times[-1] < stop - EDGE:
        raise measure.MeasurementError(f"the run ends at {waves.times[-1] * 1e9:.1f} ns, before {stop * 1e9:.1f} ns")

    # judged steps against the value held after their fourth refresh, over the write's hold
    # interval and every refresh's, to where the next conversion's hold gate closes
    finals, worst, where, moved = {}, -1.0, None, -1.0
    for step in judged_steps(conversions):
        name = f"{slot_of(step)}_{tag(step.code)}"
        refreshes = [Conversion(step.code, step.load + count * CYCLES * step.period, step.period) for count in range(1, REFRESHES + 1)]
        for refresh in refreshes:
            waves.gate(refresh)
        final = waves.at(refreshes[-1].held_from + REFERENCE_READ)
        if abs(final - ideal(*step.code)) > LEVEL_TOLERANCE:
            raise measure.MeasurementError(f"{label(*step.code)} of slot {slot_of(step)} is held at {final:.4f} V, "
                                           f"over {LEVEL_TOLERANCE * 1e3:.1f} mV off its level")
        end = next_closing(waves, refreshes[-1]) - CLOSING_MARGIN
        error = measure.window_error(waves.times, waves.vout, step.held_from, end, final) / LSB
        print(f"error_{name}_lsb = {error:.4f}")
        start = step.held_from + REFRESH_FROM
        refresh_error = measure.window_error(waves.times, waves.vout, start, end, waves.at(start)) / LSB
        print(f"refresh_error_{tag(step.code)}_lsb = {refresh_error:.4f}")
        finals[step] = final
        if error > worst:
            worst, where = error, step
        moved = max(moved, refresh_error)
    if where is None:
        raise measure.MeasurementError("the schedule has no judged step")
    measure.check_span({step.code: final for step, final in finals.items()})

    if not judged_only:
        written(waves, conversions, finals)

    summing = [value for time, value in zip(waves.times, waves.probes["s"]) if time >= conversions[0].load]
    print(f"worst step to {label(*where.code)} loaded at {where.load * 1e9:.0f} ns")
    print(f"lowest_summing_node_v = {min(summing):.4f}")
    print(f"refresh_error_lsb = {moved:.4f}")
    print(f"error_lsb = {worst:.4f}")


def written(waves, conversions, finals):
    """History, tracking and overshoot of the written steps, against the reference of each code."""
    gates = {conversion: waves.gate(conversion) for conversion in conversions[1:]}
    references, reference_gates = {}, {}
    for index in references_of(conversions):
        conversion = conversions[index]
        references.setdefault(conversion.code, waves.at(conversion.held_from + REFERENCE_READ))
        reference_gates.setdefault(conversion.code, gates[conversion])
    if missing := sorted({conversion.code for conversion in conversions} - set(references)):
        raise measure.MeasurementError(f"no reference for {', '.join(label(*code) for code in missing)}")
    steps = list(zip(conversions, conversions[1:]))

    # the held output after a full-scale step against the same code held after itself
    history = None
    for before, step in steps:
        if before.code in FULL_SCALE and before.code != step.code:
            difference = abs(waves.at(step.held_from + REFERENCE_READ) - references[step.code]) / LSB
            print(f"history_{slot_of(step)}_{tag(step.code)}_lsb = {difference:.4f}")
            history = difference if history is None else max(history, difference)
    if history is None:
        raise measure.MeasurementError("no code follows a full-scale step")

    # tracking when the last gate opens, on the -255 to +255 step and on the steps from full scale into VM
    tracked = [step for before, step in steps if (before.code, step.code) in TRACKED_STEPS]
    if not any(step.code == (0, 255) for step in tracked):
        raise measure.MeasurementError("no -255 to +255 step")
    tracking = 0.0
    for step in tracked:
        opening = gates[step][1]
        error = abs(waves.at(opening - BEFORE_OPENING) - waves.at(reference_gates[step.code][1] - BEFORE_OPENING)) / LSB
        print(f"tracking_{slot_of(step)}_{tag(step.code)}_lsb = {error:.4f}")
        tracking = max(tracking, error)
        if step.code == (0, 255):
            print(f"hold_open_ns = {(opening - step.load) * 1e9:.2f}")

    # overshoot while the gates track, from the start of the hold cycle to the narrow gate's opening,
    # against the refreshed value of a judged step and the reference of any other
    largest = None
    for step in conversions[1:]:
        start = step.load + (CYCLES - 1) * step.period
        initial, final = waves.at(start), finals.get(step, references[step.code])
        if abs(final - initial) < measure.MIN_STEP:
            continue
        share = measure.overshoot(waves.times, waves.vout, start, gates[step][1], initial, final)
        print(f"overshoot_{slot_of(step)}_{tag(step.code)}_pct = {share * 100:.3f}")
        largest = share if largest is None else max(largest, share)
    if largest is None:
        raise measure.MeasurementError("no step large enough to judge an overshoot")

    print(f"tracking_lsb = {tracking:.4f}")
    print(f"overshoot_pct = {largest * 100:.3f}")
    print(f"history_lsb = {history:.4f}")


def settle_fast(folder):
    """Steps at 20 MHz against the same codes converted at 10 MHz."""
    schedule = SCHEDULES["settle_fast"]
    waves = Waves(folder, ["s"])
    conversions = schedule.conversions
    rate = min(conversion.period for conversion in conversions)

    # references, read once they have held for a while
    references, reference_gates = {}, {}
    for index in references_of(conversions):
        conversion = conversions[index]
        references.setdefault(conversion.code, waves.at(conversion.held_from + REFERENCE_READ))
        reference_gates.setdefault(conversion.code, waves.gate(conversion))
    measure.check_span(references)
    if missing := sorted({conversion.code for conversion in conversions} - set(references)):
        raise measure.MeasurementError(f"no reference for {', '.join(label(*code) for code in missing)}")

    # every step at the fast rate over its whole hold interval, which ends where the next hold gate closes
    worst, where = -1.0, None
    for index, (conversion, following) in enumerate(zip(conversions, conversions[1:])):
        if conversion.period != rate or following.period != rate:
            # the repeated last step: the clock slows after it, which stretches its hold interval
            continue
        stop = waves.gate(following)[0] - CLOSING_MARGIN
        error = measure.window_error(waves.times, waves.vout, conversion.held_from, stop, references[conversion.code]) / LSB
        print(f"error_{index}_{tag(conversion.code)}_lsb = {error:.4f}")
        if error > worst:
            worst, where = error, conversion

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
    print(f"error_lsb = {worst:.4f}")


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
    figures = {"codes": codes, "reset_hold": reset_hold, "settle": settle, "settle_fast": settle_fast}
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
