"""INL and DNL over every code, against the line through -255 and +255."""

import dataclasses
import math
import numbers

from .levels import FULL_SCALE, label
from .measure import MeasurementError

CODES = range(-FULL_SCALE, FULL_SCALE + 1)
HELD_CODES = {(sign, magnitude) for sign in (0, 1) for magnitude in range(FULL_SCALE + 1)}
# distances closer than this count as a tie, so that rounding in the last bits never decides the worst code
TIE_LSB = 1e-9


@dataclasses.dataclass
class Linearity:
    """Figures in LSB of the endpoint line, whose LSB in volts is `step`.

    `dnl` is keyed by the lower code of each step, so dnl[127] is the step from +127 to +128.
    The worst figures are absolute values, and the signed ones are found under their codes.
    """

    step: float
    inl: dict
    dnl: dict
    worst_inl: float
    worst_inl_code: int
    worst_dnl: float
    worst_dnl_code: int


def is_number(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)


def signed_name(code):
    return label(int(code < 0), abs(code))


def worst(figures):
    """Code of the largest absolute figure; on a tie the lowest code wins."""
    return max(sorted(figures), key=lambda code: (round(abs(figures[code]) / TIE_LSB), -code))


def signed_outputs(held, tolerance):
    """Held outputs keyed by (sign, magnitude) as outputs keyed by signed code (-255 to +255).

    Both +0 and -0 must be present. They must agree within `tolerance` (in volts), and their mean is
    taken as code 0. Their split is not kept, because held[(0, 0)] - held[(1, 0)] gives it directly.
    """
    for code in ((0, 0), (1, 0)):
        if code not in held:
            raise MeasurementError("both signs of zero are needed")
        if not is_number(held[code]):
            raise MeasurementError(f"held output of {label(*code)} is not a number: {held[code]!r}")
    split = held[(0, 0)] - held[(1, 0)]
    if abs(split) > tolerance:
        raise MeasurementError(f"+0 and -0 differ by {split * 1e3:.3f} mV, more than {tolerance * 1e3:.3f} mV")

    outputs = {0: (held[(0, 0)] + held[(1, 0)]) / 2}
    for code, value in held.items():
        if code not in HELD_CODES:
            raise MeasurementError(f"not a code: {code!r}")
        sign, magnitude = code
        if magnitude:
            outputs[-magnitude if sign else magnitude] = value
    return outputs


def transfer_errors(outputs):
    """INL of every code and DNL of every step, from held outputs keyed by signed code."""
    missing = [code for code in CODES if code not in outputs]
    extra = [code for code in outputs if code not in CODES]
    if missing or extra:
        parts = [f"{len(missing)} missing ({', '.join(map(signed_name, missing[:5]))})"] if missing else []
        parts += [f"{len(extra)} extra ({', '.join(map(repr, extra[:5]))})"] if extra else []
        raise MeasurementError(f"codes -255 to +255 are needed, {' and '.join(parts)}")
    for code in CODES:
        if not is_number(outputs[code]):
            raise MeasurementError(f"held output of {signed_name(code)} is not a number: {outputs[code]!r}")

    # endpoint line
    bottom = outputs[-FULL_SCALE]
    span = outputs[FULL_SCALE] - bottom
    if not span > 0:
        raise MeasurementError(f"endpoint span {span * 1e3:.3f} mV from -255 to +255 is not positive")
    step = span / (2 * FULL_SCALE)

    inl = {code: (outputs[code] - bottom) / step - (code + FULL_SCALE) for code in CODES}
    dnl = {code: (outputs[code + 1] - outputs[code]) / step - 1 for code in CODES[:-1]}
    worst_inl_code, worst_dnl_code = worst(inl), worst(dnl)
    return Linearity(step, inl, dnl, abs(inl[worst_inl_code]), worst_inl_code, abs(dnl[worst_dnl_code]), worst_dnl_code)
