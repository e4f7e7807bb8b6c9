import math
import re

from .levels import FULL_SCALE, LSB, SPAN, VM, parse_label

SPAN_TOLERANCE = 0.01
# steps smaller than this are left out of the overshoot figure
MIN_STEP = 0.1
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class MeasurementError(Exception):
    """The input cannot give the figure, so the figure must not be printed."""


def read_held(text, prefix="v_"):
    """Held outputs printed by a deck as 'v_p12 = 0.5641' ('p' plus, 'm' minus), keyed by (sign, magnitude)."""
    held = {}
    for line in text.splitlines():
        match = re.match(rf"\s*{prefix}([pm])(\d+)\s*=\s*(\S+)", line, re.I)
        if not match:
            continue
        if not re.fullmatch(NUMBER, match[3]):
            raise MeasurementError(f"unreadable value in: {line.strip()}")
        code = parse_label(("+" if match[1].lower() == "p" else "-") + match[2])
        if code in held:
            raise MeasurementError(f"code {match[1]}{match[2]} printed twice")
        held[code] = float(match[3])
    return held


def read_named(text, names):
    """The last printed value of each name; a missing or unreadable one fails."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)", line)
        if match and match[1].lower() in names:
            if not re.fullmatch(NUMBER, match[2]):
                raise MeasurementError(f"unreadable value in: {line.strip()}")
            found[match[1].lower()] = float(match[2])
    if missing := [name for name in names if name not in found]:
        raise MeasurementError(f"not printed: {', '.join(missing)}")
    return found


def signed_value(code):
    sign, magnitude = code
    return -magnitude if sign else magnitude


def check_span(held):
    """Full-scale span, which must be positive and within 1 % of the ideal 597.7 mV."""
    for code in ((0, FULL_SCALE), (1, FULL_SCALE)):
        if code not in held:
            raise MeasurementError(f"no held output for code {'-' if code[0] else '+'}{FULL_SCALE}")
    span = held[(0, FULL_SCALE)] - held[(1, FULL_SCALE)]
    if not span > 0 or abs(span - SPAN) > SPAN_TOLERANCE * SPAN:
        raise MeasurementError(f"full-scale span {span * 1e3:.2f} mV is not within 1 % of {SPAN * 1e3:.2f} mV")
    return span


def static_figures(held, vm=VM):
    """Distance of each held output from the line through -255 and +255, in that line's own LSB."""
    span = check_span(held)
    for code in ((0, 0), (1, 0)):
        if code not in held:
            raise MeasurementError("both signs of zero are needed")
    if any(not math.isfinite(value) for value in held.values()):
        raise MeasurementError("a held output is not a number")
    step = span / (2 * FULL_SCALE)
    bottom = held[(1, FULL_SCALE)]
    errors = {code: (value - (bottom + (signed_value(code) + FULL_SCALE) * step)) / step for code, value in held.items()}
    worst = max(errors, key=lambda code: abs(errors[code]))
    mirror = [held[(0, magnitude)] + held[(1, magnitude)] - 2 * vm for sign, magnitude in held if sign == 0 and (1, magnitude) in held]
    return {
        "max_error_lsb": abs(errors[worst]),
        "worst_code": worst,
        "gain_error_lsb": (span - SPAN) / LSB,
        "offset_mv": ((held[(0, 0)] + held[(1, 0)]) / 2 - vm) * 1e3,
        "mirror_error_lsb": max(mirror, key=abs) / LSB,
        "errors": errors,
    }


def read_table(path, columns):
    """Rows of time and values from ngspice's wrdata with wr_singlescale set."""
    rows = []
    try:
        handle = open(path)
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None
    with handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            try:
                values = [float(word) for word in words]
            except ValueError:
                raise MeasurementError(f"{path}:{number}: not a row of numbers") from None
            if not all(math.isfinite(value) for value in values):
                raise MeasurementError(f"{path}:{number}: a sample is not finite")
            if len(values) != columns + 1:
                raise MeasurementError(f"{path}:{number}: {len(values)} numbers, expected {columns + 1}")
            rows.append(values)
    if len(rows) < 2:
        raise MeasurementError(f"{path} holds no waveform")
    times = [row[0] for row in rows]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise MeasurementError(f"{path}: time runs backwards")
    return rows


def window_values(times, values, start, stop):
    """Samples over [start, stop] and the waveform at both ends; the window must lie inside the run."""
    if not start < stop:
        raise MeasurementError(f"empty window {start} to {stop}")
    if start < times[0] or stop > times[-1]:
        raise MeasurementError(f"window {start} to {stop} lies outside the run, {times[0]} to {times[-1]}")
    inside = [value for time, value in zip(times, values) if start <= time <= stop]
    return inside + [interpolate(times, values, time) for time in (start, stop)]


def window_error(times, values, start, stop, reference):
    """Largest distance from reference over [start, stop], which must lie inside the waveform."""
    return max(abs(value - reference) for value in window_values(times, values, start, stop))


def overshoot(times, values, start, stop, initial, final):
    """Largest excursion past final in the step's own direction over [start, stop], as a fraction of
    the step from initial; zero or less when the waveform never passes final."""
    step = final - initial
    if abs(step) < MIN_STEP:
        raise MeasurementError(f"a step of {step * 1e3:.2f} mV is too small to judge an overshoot")
    direction = 1 if step > 0 else -1
    return max((value - final) * direction for value in window_values(times, values, start, stop)) / abs(step)


def interpolate(times, values, time):
    for index in range(1, len(times)):
        if times[index] >= time:
            left, right = times[index - 1], times[index]
            share = 0 if right == left else (time - left) / (right - left)
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise MeasurementError(f"time {time} is after the run")


def edges(times, values, threshold, rising):
    """Times at which the waveform crosses threshold in one direction, by linear interpolation.

    threshold is a number or a sequence with one level a sample, such as half the supply.
    """
    levels = threshold if hasattr(threshold, "__len__") else [threshold] * len(values)
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1] - levels[index - 1], values[index] - levels[index]
        if (before < 0 <= after) if rising else (before >= 0 > after):
            share = before / (before - after)
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return found


def hold_gate(closings, openings, after, latest):
    """(closing, opening) of the first hold window that closes after `after`.

    closings and openings are the rising and falling edges of ph. The window must close
    before latest, and open after it closed.
    """
    closing = next((time for time in closings if time > after), None)
    if closing is None or closing > latest:
        raise MeasurementError(f"no hold gate closing between {after * 1e9:.1f} and {latest * 1e9:.1f} ns")
    opening = next((time for time in openings if time > closing), None)
    if opening is None:
        raise MeasurementError(f"the hold gate that closed at {closing * 1e9:.1f} ns never opens")
    return closing, opening


def spread(values):
    if len(values) < 2:
        raise MeasurementError("a spread needs two values or more")
    return max(values) - min(values)
