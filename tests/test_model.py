import dataclasses
import math
from pathlib import Path

import pytest

from wincyc import linearity, model, model_bench
from wincyc.levels import LSB, ideal
from wincyc.measure import MeasurementError

ROOT = Path(__file__).resolve().parents[1]

IDEAL = model.Parameters(
    vm=0.55, vref=0.30, cx=1e-12, cy=1e-12, cr=1e-12,
    summing_phase1=1.2e-12, summing_phase2=3.2e-12,
    input_error=((0.2, 0.0), (0.9, 0.0)), per_cycle=(0.0, 0.0, 0.0), reset_residual=0.0,
    eta=0.0, slew_rate=40e6, time_constant=2.5e-9,
    pedestal=((0.25, 0.0), (0.55, 0.0), (0.85, 0.0)),
    units={"cx": (4, 163.84), "cy": (4, 163.84), "cr": (4, 163.84)})

SOME_CODES = [(0, 0), (1, 0), (0, 1), (1, 37), (0, 128), (1, 127), (0, 255), (1, 255)]


def with_(**changes):
    return dataclasses.replace(IDEAL, **changes)


# recursion

def test_ideal_parameters_give_the_ideal_transfer():
    for code in SOME_CODES:
        assert model.held(IDEAL, *code) == pytest.approx(ideal(*code), abs=1e-12)
    errors = linearity.transfer_errors(model.outputs(IDEAL))
    assert errors.worst_inl < 1e-9 and errors.worst_dnl < 1e-9


def test_offset_per_cycle_moves_every_code_by_twice_its_value():
    offset = 0.4e-3
    moved = with_(per_cycle=(offset, 0.0, 0.0))
    for code in SOME_CODES:
        assert model.held(moved, *code) - ideal(*code) == pytest.approx(offset * (2 - 2 ** -7), abs=1e-12)


def test_reset_residual_is_halved_away_over_eight_cycles():
    moved = with_(reset_residual=2.56e-3)
    assert model.held(moved, 0, 0) - 0.55 == pytest.approx(1e-5, abs=1e-12)


def test_unequal_pedestals_change_the_gain_with_their_sign():
    rising = with_(pedestal=((0.25, -0.5e-3), (0.55, 0.0), (0.85, 0.5e-3)))
    falling = with_(pedestal=((0.25, 0.5e-3), (0.55, 0.0), (0.85, -0.5e-3)))
    for parameters, sign in ((rising, 1), (falling, -1)):
        span = model.held(parameters, 0, 255) - model.held(parameters, 1, 255)
        ideal_span = ideal(0, 255) - ideal(1, 255)
        assert span - ideal_span == pytest.approx(sign * 1e-3 * ideal_span / 0.6, rel=1e-6)
        assert linearity.transfer_errors(model.outputs(parameters)).worst_inl < 1e-6


def test_pedestal_curve_passes_through_its_three_points():
    bowed = with_(pedestal=((0.25, -0.2e-3), (0.55, 0.3e-3), (0.85, 0.1e-3)))
    for level, value in bowed.pedestal:
        assert model.pedestal(bowed, level) == pytest.approx(value, abs=1e-15)


def test_hold_shift_moves_the_output_before_the_pedestal_is_taken():
    # a level-independent shift moves every code by its value, a rising one opens the span
    flat = with_(hold_shift=((0.25, 0.3e-3), (0.55, 0.3e-3), (0.85, 0.3e-3)))
    for code in SOME_CODES:
        assert model.held(flat, *code) - ideal(*code) == pytest.approx(0.3e-3, abs=1e-12)
    for values, sign in (((-0.4e-3, 0.0, 0.4e-3), 1), ((0.4e-3, 0.0, -0.4e-3), -1)):
        rising = with_(hold_shift=tuple(zip((0.25, 0.55, 0.85), values)))
        span = model.held(rising, 0, 255) - model.held(rising, 1, 255)
        ideal_span = ideal(0, 255) - ideal(1, 255)
        assert span - ideal_span == pytest.approx(sign * 0.8e-3 * ideal_span / 0.6, rel=1e-3)
    # the pedestal is read at the shifted level
    both = with_(hold_shift=((0.25, 0.1), (0.55, 0.1), (0.85, 0.1)),
                 pedestal=((0.35, 1e-3), (0.65, 0.0), (0.95, 0.0)))
    assert model.held(both, 1, 255) - ideal(1, 255) == pytest.approx(0.1 + 1e-3, rel=1e-3)


@pytest.mark.parametrize("offset", [0.2e-3, -0.45e-3])
def test_injection_recovers_a_known_per_cycle_offset(offset):
    errors = [0.7e-3]
    for _ in range(6):
        errors.append(errors[-1] / 2 + offset)
    deltas, injection = model.injection_per_cycle(errors)
    assert injection == pytest.approx(offset, rel=1e-9)
    assert deltas[0] == pytest.approx(offset, rel=1e-9)
    with pytest.raises(MeasurementError):
        model.injection_per_cycle(errors[:4])


def test_sharing_ratio_error_shows_at_the_major_carry_with_its_sign():
    # Cx 0.2 % over Cy makes the halving factor 0.1 % short, about 247 times that in DNL
    for ratio, sign in ((1.002, 1), (0.998, -1)):
        errors = linearity.transfer_errors(model.outputs(with_(cx=1e-12 * ratio)))
        assert errors.worst_dnl_code in (127, -128)
        assert sign * errors.dnl[127] == pytest.approx(0.247, abs=0.02)


def test_finite_gain_bends_the_transfer_curve():
    # the input error grows as the square of the output's distance from VM
    points = tuple((0.2 + index * 0.05, -2e-3 * (0.2 + index * 0.05 - 0.55) ** 2) for index in range(15))
    bent = linearity.transfer_errors(model.outputs(with_(input_error=points)))
    assert bent.worst_inl > 0.05
    assert abs(bent.inl[0]) == pytest.approx(bent.worst_inl, rel=0.2)


# phase-2 residual

def test_small_steps_settle_linearly_and_large_ones_slew_first():
    assert model.slewing_growth(IDEAL, 0.05) == 1.0
    # slew rate times time constant is 0.1 V, so a 0.2 V step loses one time constant
    assert model.slewing_growth(IDEAL, 0.2) == pytest.approx(0.5 * math.e)
    assert model.slewing_growth(IDEAL, -0.2) == pytest.approx(0.5 * math.e)


def test_residual_leaves_the_output_short_of_its_step():
    short = with_(eta=1e-3)
    up = model.conversion(short, 0, 128) - model.conversion(IDEAL, 0, 128)
    down = model.conversion(short, 1, 128) - model.conversion(IDEAL, 1, 128)
    assert up < 0 < down


# fit of c(v)

def made_runs(made):
    runs = {}
    for code in ((0, 0), (1, 255), (0, 255)):
        u, after_cycle = made.reset_residual, []
        for position in range(8):
            u = model.cycle(made, u, (code[1] >> position) & 1, code[0])
            after_cycle.append(u)
        runs[code] = after_cycle
    return runs


def test_fit_returns_the_offset_curve_and_reset_residual_it_was_made_with():
    made = with_(per_cycle=(-0.15e-3, 0.6e-3, -0.4e-3), reset_residual=3.4e-3)
    per_cycle, reset = model.fit_per_cycle(IDEAL, made_runs(made))
    # code zero's cycles sit a few mV from VM, where c(v) has moved a little from c(VM)
    assert reset == pytest.approx(3.4e-3, abs=5e-6)
    for level in (-0.3, 0.0, 0.3):
        assert model.per_cycle(with_(per_cycle=per_cycle), level) == pytest.approx(model.per_cycle(made, level), abs=2e-6)


def test_fit_of_a_falling_curve_keeps_its_sign():
    made = with_(per_cycle=(0.1e-3, -0.8e-3, 0.0))
    per_cycle, _ = model.fit_per_cycle(IDEAL, made_runs(made))
    assert per_cycle[1] == pytest.approx(-0.8e-3, rel=1e-3)


def test_fit_needs_code_zero_and_two_other_codes():
    runs = made_runs(IDEAL)
    with pytest.raises(MeasurementError):
        model.fit_per_cycle(IDEAL, {code: runs[code] for code in ((1, 255), (0, 255))})
    with pytest.raises(MeasurementError):
        model.fit_per_cycle(IDEAL, {code: runs[code] for code in ((0, 0), (0, 255))})
    with pytest.raises(MeasurementError):
        model.fit_per_cycle(IDEAL, {**runs, (0, 0): runs[(0, 0)][:4]})


# halving factor and settling

def test_halving_of_ideal_parameters_is_one_half():
    assert model.halving(IDEAL) == pytest.approx(0.5, abs=1e-12)


def test_settling_fit_returns_the_residual_it_was_made_with():
    for eta in (5e-4, -2e-4):
        target = model.halving(with_(eta=eta))
        assert target > 0.5 if eta > 0 else target < 0.5
        assert model.fit_settling(IDEAL, target) == pytest.approx(eta, rel=1e-6)


def test_halving_needs_six_cycles():
    assert model.measured_halving([8e-3, 4e-3, 2e-3, 1e-3, 0.5e-3]) == pytest.approx(0.5)
    with pytest.raises(MeasurementError):
        model.measured_halving([8e-3, 4e-3, 2e-3, 1e-3])


# mismatch

def test_capacitor_sigmas_from_unit_area_and_count():
    ratio, gain = model.capacitor_sigmas(IDEAL)
    unit = 0.01 / 12.8
    assert ratio == pytest.approx(unit / 2 * math.sqrt(2))
    assert gain == pytest.approx(unit * math.sqrt(1 / 4 + 1 / 8))


def test_mismatch_needs_unit_counts():
    with pytest.raises(MeasurementError):
        model.capacitor_sigmas(with_(units={"cx": (4, 163.84), "cy": (4, 163.84)}))


def test_every_corner_of_mismatch_is_worse_than_nominal_in_dnl():
    corners = list(model.corners_of_mismatch(IDEAL))
    assert len(corners) == 8
    for name, parameters, shift in corners:
        assert linearity.transfer_errors(model.outputs(parameters, shift)).worst_dnl > 0.1


# noise

def test_noise_of_the_capacitors_alone_is_their_kt_over_c():
    kt = model.BOLTZMANN * 300.15
    carried = sum(0.25 ** count for count in range(8))
    expected = math.sqrt(kt * 2e-12 / 4e-24 * carried + 0.25 ** 8 * kt * 1.2e-12 / 1e-24)
    assert model.noise(IDEAL) == pytest.approx(expected, rel=1e-9)
    assert model.noise(IDEAL) == pytest.approx(52.5e-6, rel=0.01)


def test_hold_and_summing_noise_add_in_quadrature():
    alone = model.noise(IDEAL)
    assert model.noise(with_(hold_noise=0.3e-3)) == pytest.approx(math.hypot(alone, 0.3e-3))
    # Cx + Cy + Cr + 0.2 pF on s in phase 2 against Cy + 0.2 pF in phase 1 keeps 0.4 of its noise
    left = model.noise(with_(summing_noise=0.1e-3)) ** 2 - alone ** 2
    assert left == pytest.approx((0.4 * 0.1e-3) ** 2 * sum(0.25 ** count for count in range(8)))


# bench inputs

def test_core_schematic_gives_four_units_of_each_capacitor():
    units = model_bench.capacitor_units(ROOT)
    assert {name: count for name, (count, _) in units.items()} == {"cx": 4, "cy": 4, "cr": 4}
    assert units["cy"][1] == pytest.approx(163.84)
    assert units["cr"][1] == pytest.approx(163.84)
    assert 163.84 <= units["cx"][1] <= 1.01 * 163.84


def test_header_values_must_be_there():
    header = ".option seed=1\n.temp 125\n.param vm=0.55\n"
    assert model_bench.header_parameter(header, "vm") == 0.55
    assert model_bench.header_temperature(header) == 125
    with pytest.raises(MeasurementError):
        model_bench.header_parameter(header, "vmp")
    with pytest.raises(MeasurementError):
        model_bench.header_temperature(".param vm=0.55\n")


def write_error_table(path, levels):
    path.write_text("".join(f"{index:e} {level:e} {index:e} {-1e-4 * level:e}\n" for index, level in enumerate(levels)))
    return path


def test_input_error_table_sorted_by_output_level(tmp_path):
    table = write_error_table(tmp_path / "amp_error.txt", [0.85, 0.55, 0.25])
    points = model_bench.input_error(table)
    assert [level for level, _ in points] == [0.25, 0.55, 0.85]
    assert points[0][1] == pytest.approx(-0.25e-4)


def test_input_error_short_of_the_range_or_garbled_fails(tmp_path):
    with pytest.raises(MeasurementError):
        model_bench.input_error(write_error_table(tmp_path / "short.txt", [0.3, 0.55, 0.85]))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0.25 0 1e-5\n1 0.55 1 nonsense\n")
    with pytest.raises(MeasurementError):
        model_bench.input_error(garbled)
    with pytest.raises(MeasurementError):
        model_bench.input_error(tmp_path / "missing.txt")
