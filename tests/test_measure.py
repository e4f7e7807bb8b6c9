import pytest

from wincyc import measure
from wincyc.levels import LSB, SPAN, VM, ideal


def sixteen(errors_lsb=None, offset=0.0):
    codes = [(sign, magnitude) for magnitude in (0, 1, 2, 63, 64, 127, 128, 255) for sign in (0, 1)]
    errors_lsb = errors_lsb or {}
    return {code: ideal(*code) + offset + errors_lsb.get(code, 0.0) * LSB for code in codes}


def test_ideal_outputs_have_no_error():
    figures = measure.static_figures(sixteen())
    assert figures["max_error_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["gain_error_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["offset_mv"] == pytest.approx(0, abs=1e-9)


def test_one_code_off_by_a_known_amount():
    figures = measure.static_figures(sixteen({(0, 128): 1.0}))
    assert figures["max_error_lsb"] == pytest.approx(1.0, rel=1e-6)
    assert figures["worst_code"] == (0, 128)
    assert figures["errors"][(0, 128)] > 0


def test_the_larger_error_wins_in_both_orders():
    one = measure.static_figures(sixteen({(0, 63): 0.8, (1, 64): -1.3}))
    other = measure.static_figures(sixteen({(0, 63): -1.3, (1, 64): 0.8}))
    assert one["max_error_lsb"] == pytest.approx(1.3, rel=1e-6) and one["worst_code"] == (1, 64)
    assert other["max_error_lsb"] == pytest.approx(1.3, rel=1e-6) and other["worst_code"] == (0, 63)


def test_offset_moves_every_code_and_shows_in_mirror_error():
    figures = measure.static_figures(sixteen(offset=3e-3))
    assert figures["offset_mv"] == pytest.approx(3.0, rel=1e-6)
    assert figures["mirror_error_lsb"] == pytest.approx(6e-3 / LSB, rel=1e-6)
    assert figures["max_error_lsb"] == pytest.approx(0, abs=1e-9)


def test_gain_error_is_signed_and_in_nominal_lsb():
    held = {code: VM + (value - VM) * 1.005 for code, value in sixteen().items()}
    assert measure.static_figures(held)["gain_error_lsb"] == pytest.approx(0.005 * SPAN / LSB, rel=1e-6)


def test_swapped_direction_has_no_value():
    held = {code: 2 * VM - value for code, value in sixteen().items()}
    with pytest.raises(measure.MeasurementError, match="span"):
        measure.static_figures(held)


def test_half_or_stuck_span_has_no_value():
    half = {code: VM + (value - VM) / 2 for code, value in sixteen().items()}
    stuck = dict.fromkeys(sixteen(), 0.61)
    for held in (half, stuck):
        with pytest.raises(measure.MeasurementError):
            measure.static_figures(held)


def test_span_just_inside_and_outside_one_percent():
    assert measure.check_span({(0, 255): VM + 0.995 * SPAN / 2, (1, 255): VM - 0.995 * SPAN / 2}) > 0
    with pytest.raises(measure.MeasurementError):
        measure.check_span({(0, 255): VM + 0.985 * SPAN / 2, (1, 255): VM - 0.985 * SPAN / 2})


def test_missing_full_scale_or_zero_has_no_value():
    held = sixteen()
    del held[(1, 255)]
    with pytest.raises(measure.MeasurementError):
        measure.static_figures(held)
    held = sixteen()
    del held[(1, 0)]
    with pytest.raises(measure.MeasurementError):
        measure.static_figures(held)


def test_read_held_takes_both_signs_and_refuses_garbled_lines():
    held = measure.read_held("v_p12 = 5.6e-01\nv_m0 = 0.55\nother = 3\n")
    assert held == {(0, 12): 0.56, (1, 0): 0.55}
    with pytest.raises(measure.MeasurementError):
        measure.read_held("v_p12 = abc\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_held("v_p12 = 0.5\nv_p12 = 0.6\n")
    with pytest.raises(ValueError):
        measure.read_held("v_p300 = 0.5\n")


def test_window_error_known_answer_and_bounds():
    times = [0, 1, 2, 3, 4]
    values = [0.0, 0.2, 0.5, 0.45, 0.5]
    assert measure.window_error(times, values, 1.5, 4, 0.5) == pytest.approx(0.15)
    assert measure.window_error(times, values, 2, 4, 0.5) == pytest.approx(0.05)
    with pytest.raises(measure.MeasurementError):
        measure.window_error(times, values, 3, 5, 0.5)
    with pytest.raises(measure.MeasurementError):
        measure.window_error(times, values, 3, 3, 0.5)


def test_edges_tell_rising_from_falling():
    times = [0, 1, 2, 3, 4]
    values = [0, 1, 1, 0, 0]
    assert measure.edges(times, values, 0.5, rising=True) == [pytest.approx(0.5)]
    assert measure.edges(times, values, 0.5, rising=False) == [pytest.approx(2.5)]


def test_early_edges_counts_only_edges_just_before():
    references = [100e-9, 200e-9]
    assert measure.early_edges(references, [95e-9, 101e-9, 150e-9, 199e-9], 10e-9) == 2
    assert measure.early_edges(references, [101e-9, 201e-9], 10e-9) == 0


def test_read_table_refuses_bad_input(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" 0 0.1 0.2\n 1e-9 0.3 0.4\n")
    assert measure.read_table(good, 2) == [[0, 0.1, 0.2], [1e-9, 0.3, 0.4]]
    bad = tmp_path / "bad.txt"
    bad.write_text(" 0 0.1 0.2\n 1e-9 nanx 0.4\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_table(bad, 2)
    short = tmp_path / "short.txt"
    short.write_text(" 0 0.1\n 1e-9 0.3\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_table(short, 2)
    with pytest.raises(measure.MeasurementError):
        measure.read_table(tmp_path / "absent.txt", 2)
