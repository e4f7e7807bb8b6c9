"""Error model of the cyclic converter: the charge recursion on the summing node with the
non-idealities that block simulations measure at a corner.

u is the amplifier output's distance from VM while Cy alone holds the summing node's charge
(phase 1). Each bit cycle adds Cx and Cr to the node, so with the summing node at
VSUM + delta(v), delta being the input error that holds the output at v,

    (Cx + Cy) u' = Cy u + Cr s b VREF + C2 delta(u') - C1 delta(u) + (Cx + Cy) c

where C1 and C2 are the summing node's whole capacitance in phase 1 and phase 2 (Cy or
Cx + Cy + Cr plus their parasitics), s is +1 for an up code and -1 for a down one, b is the bit,
and c(v) is the equivalent offset that each cycle adds, amplifier offset and injection
together, as a function of the level v the cycle ends at. Phase 2 ends before the output has
settled, which leaves a residual of the step u' - u. In the hold cycle the amplifier output moves
by h(v) before the first hold gate stops conducting, as the hold's load and the clock edges pull
on it, and the hold adds its pedestal p(v), the held output less the amplifier output at that
moment.
"""

import math
from dataclasses import dataclass, field, replace

from .levels import FULL_SCALE, VM
from .measure import MeasurementError

BOLTZMANN = 1.380649e-23
BITS = 8
# cap_cmim matching, 1 % um / sqrt(area) for each instance
CAP_MATCHING = 0.01
# the amplifier_offset row's bound on sigma(Vos), so the model's offset spread is no smaller than the design allows
OFFSET_SIGMA = 0.9e-3
SIGMAS = 3


@dataclass(frozen=True)
class Parameters:
    vm: float
    vref: float
    cx: float
    cy: float
    cr: float
    summing_phase1: float
    summing_phase2: float
    # input error against output level, (v, delta) pairs sorted by v
    input_error: tuple
    # c(v) = c0 + c1 (v - VM) + c2 (v - VM)^2
    per_cycle: tuple
    reset_residual: float
    # linear phase-2 residual and the slewing that grows it
    eta: float
    slew_rate: float
    time_constant: float
    # (v, pedestal) at three levels
    pedestal: tuple
    # (v, h) at three levels, v the output after the bit cycles
    hold_shift: tuple = ((0.25, 0.0), (0.55, 0.0), (0.85, 0.0))
    temperature: float = 27.0
    summing_noise: float = 0.0
    hold_noise: float = 0.0
    # unit count and unit area in um2 of each capacitor
    units: dict = field(default_factory=dict)


def interpolate(points, v):
    """Piecewise-linear value of (v, y) points at v, held flat beyond the ends."""
    if v <= points[0][0]:
        return points[0][1]
    for (left, low), (right, high) in zip(points, points[1:]):
        if v <= right:
            return low + (v - left) / (right - left) * (high - low)
    return points[-1][1]


def quadratic(points, v):
    """Quadratic through three (v, y) points."""
    (v0, p0), (v1, p1), (v2, p2) = points
    return (p0 * (v - v1) * (v - v2) / ((v0 - v1) * (v0 - v2))
            + p1 * (v - v0) * (v - v2) / ((v1 - v0) * (v1 - v2))
            + p2 * (v - v0) * (v - v1) / ((v2 - v0) * (v2 - v1)))


def pedestal(p, v):
    return quadratic(p.pedestal, v)


def hold_shift(p, v):
    return quadratic(p.hold_shift, v)


def delta(p, u):
    """Input error at output VM + u, relative to its value at VM, which c already holds."""
    return interpolate(p.input_error, p.vm + u) - interpolate(p.input_error, p.vm)


def slewing_growth(p, step):
    """How much a step of this size grows the residual over a linear one: time lost to slewing,
    at the slew rate, until the remaining step is the one that the linear response starts from."""
    linear_limit = p.slew_rate * p.time_constant
    size = abs(step)
    if size <= linear_limit:
        return 1.0
    return linear_limit / size * math.exp((size - linear_limit) / linear_limit)


def residual(p, step):
    return p.eta * step * slewing_growth(p, step)


def settled(p, u, drive):
    """u' that satisfies the charge balance at the end of a long phase 2, by fixed-point iteration."""
    total = p.cx + p.cy
    target = (p.cy * u + drive - p.summing_phase1 * delta(p, u)) / total
    after = target
    for _ in range(6):
        after = target + p.summing_phase2 * delta(p, after) / total
    return after


def injection_per_cycle(errors):
    """Equivalent offset added in each bit cycle at code zero, from the output's distance from VM
    after each cycle: e(k+1) = e(k)/2 + delta. The first cycles still carry the reset's own error,
    halved each time, so the figure is the mean of the last four deltas."""
    if len(errors) < 5:
        raise MeasurementError(f"{len(errors)} cycles read, the injection needs five or more")
    deltas = [later - earlier / 2 for earlier, later in zip(errors, errors[1:])]
    return deltas, sum(deltas[-4:]) / 4


def per_cycle(p, u):
    c0, c1, c2 = p.per_cycle
    return c0 + c1 * u + c2 * u * u


def cycle(p, u, bit, sign, shift=0.0):
    drive = p.cr * (1 - 2 * sign) * bit * p.vref
    after = settled(p, u, drive)
    after += per_cycle(p, after) + shift
    return after - residual(p, after - u)


def conversion(p, sign, magnitude, shift=0.0):
    """Amplifier output after the eight bit cycles, LSB first, as a distance from VM."""
    u = p.reset_residual
    for position in range(BITS):
        u = cycle(p, u, (magnitude >> position) & 1, sign, shift)
    return u


def held(p, sign, magnitude, shift=0.0):
    v = p.vm + conversion(p, sign, magnitude, shift)
    v += hold_shift(p, v)
    return v + pedestal(p, v)


def outputs(p, shift=0.0):
    """Held output of all 511 codes, keyed by signed code."""
    values = {magnitude: held(p, 0, magnitude, shift) for magnitude in range(FULL_SCALE + 1)}
    values.update({-magnitude: held(p, 1, magnitude, shift) for magnitude in range(1, FULL_SCALE + 1)})
    return values


def solve(matrix, vector):
    """Gaussian elimination for the small normal equations of the fit."""
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    size = len(rows)
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) < 1e-30:
            raise MeasurementError("the levels of the conversions do not fix c(v)")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(size):
            if row != column:
                factor = rows[row][column] / rows[column][column]
                rows[row] = [a - factor * b for a, b in zip(rows[row], rows[column])]
    return [rows[index][-1] / rows[index][index] for index in range(size)]


def fit_per_cycle(p, runs):
    """c(v) and the reset's residual from conversions of +0, -255 and +255.

    runs maps (sign, magnitude) to the amplifier output after each bit cycle, as a distance from
    VM. At +0 the first cycles still carry the reset's own error, so code zero gives c(VM) from
    its last four cycles and, from its first, the reset's residual, which every code shares. Each
    cycle of the other codes then gives c at the level it ends at, and c(v) is the quadratic of
    least squares through them all.
    """
    if (0, 0) not in runs or len(runs) < 3:
        raise MeasurementError("c(v) needs +0 and two codes away from it")
    plain = replace(p, per_cycle=(0.0, 0.0, 0.0))
    zero = runs[(0, 0)]
    if len(zero) < 5:
        raise MeasurementError(f"code zero needs five cycles or more, got {len(zero)}")
    added = [later - cycle(plain, earlier, 0, 0) for earlier, later in zip(zero, zero[1:])]
    reset = (zero[0] - sum(added[-4:]) / 4) / (p.cy / (p.cx + p.cy))

    points = [(level, value) for level, value in zip(zero[1:], added)][-4:]
    for (sign, magnitude), after_cycle in runs.items():
        if magnitude == 0:
            continue
        u = reset
        for position, later in enumerate(after_cycle):
            points.append((later, later - cycle(plain, u, (magnitude >> position) & 1, sign)))
            u = later
    powers = [[level ** power for power in range(3)] for level, _ in points]
    matrix = [[sum(row[i] * row[j] for row in powers) for j in range(3)] for i in range(3)]
    vector = [sum(row[i] * value for row, (_, value) in zip(powers, points)) for i in range(3)]
    return tuple(solve(matrix, vector)), reset


def halving(p):
    """Mean ratio of successive cycles of +1 less +0 over cycles 2 to 7, where only halving acts."""
    one = zero = p.reset_residual
    differences = []
    for position in range(BITS - 1):
        one, zero = cycle(p, one, int(position == 0), 0), cycle(p, zero, 0, 0)
        differences.append(one - zero)
    return measured_halving(differences)


def measured_halving(differences):
    ratios = [later / earlier for earlier, later in zip(differences[1:], differences[2:])]
    if len(ratios) < 3:
        raise MeasurementError("the halving factor needs six cycles or more")
    return sum(ratios) / len(ratios)


def fit_settling(p, target):
    """Linear phase-2 residual for which the model halves as the transistors do; the model is
    linear in it over such small steps."""
    low, high = halving(replace(p, eta=0.0)), halving(replace(p, eta=1e-3))
    return 1e-3 * (target - low) / (high - low)


# mismatch

def capacitor_sigmas(p):
    """Sigma of Cx/Cy and of Cr/(Cx + Cy), relative, from the units of each capacitor."""
    if not all(name in p.units and min(p.units[name]) > 0 for name in ("cx", "cy", "cr")):
        raise MeasurementError("no unit count or area for the mismatch")
    cx, cy, cr = (CAP_MATCHING / math.sqrt(p.units[name][1] * p.units[name][0]) for name in ("cx", "cy", "cr"))
    sharing = math.hypot(cx * p.cx, cy * p.cy) / (p.cx + p.cy)
    return math.hypot(cx, cy), math.hypot(cr, sharing)


def mismatched(p, ratio, gain):
    """Cx/Cy moved by ratio and Cr/(Cx + Cy) by gain, both relative, with Cx + Cy kept."""
    total = p.cx + p.cy
    cx_over_cy = p.cx / p.cy * (1 + ratio)
    cy = total / (1 + cx_over_cy)
    return replace(p, cx=total - cy, cy=cy, cr=p.cr * (1 + gain))


def corners_of_mismatch(p):
    """Every sign of 3-sigma Cx/Cy, Cr/(Cx + Cy) and offset, as (label, parameters, shift of c)."""
    ratio_sigma, gain_sigma = capacitor_sigmas(p)
    offset_shift = OFFSET_SIGMA * (p.summing_phase2 - p.summing_phase1) / (p.cx + p.cy)
    for ratio in (-1, 1):
        for gain in (-1, 1):
            for offset in (-1, 1):
                name = f"ratio{ratio:+d}_gain{gain:+d}_offset{offset:+d}"
                yield name, mismatched(p, SIGMAS * ratio * ratio_sigma, SIGMAS * gain * gain_sigma), \
                    SIGMAS * offset * offset_shift


# noise

def noise(p):
    """Output noise, rms: each cycle's kT/C of Cx and Cr and the amplifier's noise on the summing
    node as p2e opens, carried to the output with the halving factor, the reset's kT/C on Cy, and
    the noise on vout as the hold opens (amplifier and hold gate)."""
    kt = BOLTZMANN * (p.temperature + 273.15)
    total = p.cx + p.cy
    share = p.cy / total
    left_on_summing = p.summing_phase2 / total - p.summing_phase1 / p.cy
    each_cycle = (left_on_summing * p.summing_noise) ** 2 + kt * (p.cx + p.cr) / total ** 2
    reset = kt * p.summing_phase1 / p.cy ** 2
    carried = sum(share ** (2 * count) for count in range(BITS))
    return math.sqrt(p.hold_noise ** 2 + carried * each_cycle + share ** (2 * BITS) * reset)
