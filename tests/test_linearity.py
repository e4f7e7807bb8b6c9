import math

import pytest

from wincyc import linearity
from wincyc.levels import LSB, VM, ideal
from wincyc.measure import MeasurementError


def level(code):
    return ideal(int(code < 0), abs(code))


def ramp(errors_lsb=None, codes=linearity.CODES):
    errors_lsb = errors_lsb or {}
    return {code: level(code) + errors_lsb.get(code, 0.0) * LSB for code in codes}


@pytest.mark.parametrize("peak", [0.5, 1.0, -0.75])
def test_bow_peaks_at_zero(peak):
    bow = {code: peak * (1 - (code / 255) ** 2) for code in linearity.CODES}
    figures = linearity.transfer_errors(ramp(bow))
    assert figures.inl[0] == pytest.approx(peak, abs=1e-9)
    assert figures.worst_inl == pytest.approx(abs(peak), abs=1e-9)
    assert figures.worst_inl_code == 0
    assert figures.inl[255] == pytest.approx(0, abs=1e-9) and figures.inl[-255] == pytest.approx(0, abs=1e-9)


def test_swapped_ramp_has_no_value():
    swapped = {code: 2 * VM - value for code, value in ramp().items()}
    with pytest.raises(MeasurementError, match="span"):
        linearity.transfer_errors(swapped)


def test_gain_and_offset_leave_no_error():
    figures = linearity.transfer_errors({code: VM + 2e-3 + (value - VM) * 1.02 for code, value in ramp().items()})
    assert figures.step == pytest.approx(1.02 * LSB, rel=1e-9)
    assert figures.worst_inl == pytest.approx(0, abs=1e-9)
    assert figures.worst_dnl == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("raised", [0.3, -0.3])
def test_raised_upper_half_shows_at_its_step(raised):
    figures = linearity.transfer_errors(ramp({code: raised for code in range(128, 256)}))
    # the raised +255 stretches the endpoint LSB by raised / 510, so the step reads slightly less than raised
    stretch = 1 + raised / 510
    assert figures.dnl[127] == pytest.approx((1 + raised) / stretch - 1, abs=1e-9)
    assert figures.dnl[127] == pytest.approx(raised, abs=1e-3)
    assert math.copysign(1, figures.dnl[127]) == math.copysign(1, raised)
    assert figures.worst_dnl_code == 127
    assert figures.inl[128] - figures.inl[127] == pytest.approx(figures.dnl[127], abs=1e-9)
    assert figures.inl[127] * raised < 0 < figures.inl[128] * raised
    assert figures.dnl[0] == pytest.approx(1 / stretch - 1, abs=1e-9)


@pytest.mark.parametrize("codes", [
    [code for code in linearity.CODES if code != 17],
    range(-255, 255),
    range(-255, 257),
])
def test_truncated_or_overlong_sweep_has_no_value(codes):
    with pytest.raises(MeasurementError, match="codes -255 to \\+255"):
        linearity.transfer_errors(ramp(codes=codes))


@pytest.mark.parametrize("garbled", [math.nan, math.inf, None, "0.55"])
def test_garbled_value_has_no_value(garbled):
    outputs = ramp()
    outputs[-40] = garbled
    with pytest.raises(MeasurementError, match="-40 is not a number"):
        linearity.transfer_errors(outputs)


@pytest.mark.parametrize("errors, where", [({40: 0.4, -100: -0.6}, -100), ({40: -0.6, -100: 0.4}, 40)])
def test_larger_error_wins_in_both_orders(errors, where):
    forward = ramp(errors)
    backward = dict(reversed(list(forward.items())))
    for outputs in (forward, backward):
        figures = linearity.transfer_errors(outputs)
        assert figures.worst_inl == pytest.approx(0.6, abs=1e-9)
        assert figures.worst_inl_code == where
        assert figures.inl[where] == pytest.approx(-0.6, abs=1e-9)


def test_tie_goes_to_the_lowest_code_in_both_orders():
    for errors in ({40: 0.5, -100: -0.5}, {40: -0.5, -100: 0.5}):
        forward = ramp(errors)
        for outputs in (forward, dict(reversed(list(forward.items())))):
            figures = linearity.transfer_errors(outputs)
            assert (figures.worst_inl_code, figures.worst_dnl_code) == (-100, -101)


def held(plus_zero_lsb, minus_zero_lsb):
    outputs = {(sign, magnitude): ideal(sign, magnitude) for sign in (0, 1) for magnitude in range(256)}
    outputs[(0, 0)] += plus_zero_lsb * LSB
    outputs[(1, 0)] += minus_zero_lsb * LSB
    return outputs


def test_zeros_are_averaged_within_tolerance_and_refused_beyond_it():
    outputs = linearity.signed_outputs(held(0.2, -0.1), tolerance=0.5 * LSB)
    assert sorted(outputs) == list(linearity.CODES)
    assert outputs[0] == pytest.approx(VM + 0.05 * LSB, abs=1e-12)
    assert outputs[-3] == pytest.approx(ideal(1, 3)) and outputs[3] == pytest.approx(ideal(0, 3))
    with pytest.raises(MeasurementError, match="differ"):
        linearity.signed_outputs(held(0.2, -0.1), tolerance=0.2 * LSB)
    with pytest.raises(MeasurementError, match="differ"):
        linearity.signed_outputs(held(-0.1, 0.2), tolerance=0.2 * LSB)


def test_zeros_missing_or_garbled_have_no_value():
    outputs = held(0, 0)
    del outputs[(1, 0)]
    with pytest.raises(MeasurementError, match="both signs"):
        linearity.signed_outputs(outputs, tolerance=LSB)
    outputs = held(0, 0)
    outputs[(0, 0)] = math.nan
    with pytest.raises(MeasurementError, match="not a number"):
        linearity.signed_outputs(outputs, tolerance=LSB)
    outputs = held(0, 0)
    outputs[(0, 256)] = 0.85
    with pytest.raises(MeasurementError, match="not a code"):
        linearity.signed_outputs(outputs, tolerance=LSB)
