import math

import pytest

from tsense import trim
from tsense.reading import ReadingError


def test_pins_of_codes():
    assert trim.pins(0) == [0, 0, 0, 0, 0, 0, 0]
    assert trim.pins(-64) == [1, 0, 0, 0, 0, 0, 0]
    assert trim.pins(63) == [0, 1, 1, 1, 1, 1, 1]
    assert trim.pins(-1) == [1, 1, 1, 1, 1, 1, 1]
    assert trim.pins(5) == [0, 0, 0, 0, 1, 0, 1]


@pytest.mark.parametrize("code", [64, -65])
def test_code_out_of_range(code):
    with pytest.raises(ReadingError):
        trim.pins(code)


def test_best_code_either_order():
    assert trim.best_code({1: 26.9, 2: 27.05}) == 2
    assert trim.best_code({2: 27.05, 1: 26.9}) == 2
    assert trim.best_code({-3: 26.8, 5: 27.3}) == -3
    assert trim.best_code({5: 27.3, -3: 26.8}) == -3


def test_best_code_tie_goes_to_nominal():
    assert trim.best_code({4: 27.5, -2: 26.5}) == -2
    assert trim.best_code({-2: 26.5, 4: 27.5}) == -2


@pytest.mark.parametrize("readings", [{}, {0: math.nan}, {99: 27.0}])
def test_best_code_bad_input(readings):
    with pytest.raises(ReadingError):
        trim.best_code(readings)


def test_span_and_step_rising():
    span, step = trim.span_and_step({code: 27 + 0.17 * code for code in trim.CODES})
    assert span == pytest.approx(63 * 0.17)
    assert step == pytest.approx(0.17)


def test_span_and_step_falling_and_uneven():
    readings = {code: 27 - 0.15 * code - (0.05 * code if code > 0 else 0) for code in trim.CODES}
    span, step = trim.span_and_step(readings)
    assert span == pytest.approx(min(63 * 0.2, 64 * 0.15))
    assert step == pytest.approx(0.2)


def test_span_needs_every_code():
    readings = {code: 27 + 0.17 * code for code in trim.CODES}
    del readings[10]
    with pytest.raises(ReadingError):
        trim.span_and_step(readings)


def test_span_refuses_a_fold():
    readings = {code: 27 + 0.17 * code for code in trim.CODES}
    readings[10] = 20.0
    with pytest.raises(ReadingError):
        trim.span_and_step(readings)


def test_predict_from_code_0_and_the_typical_step():
    assert trim.predict({0: 27.0 - 5 * trim.TRIM_STEP}) == 5
    assert trim.predict({0: 27.0 + 7 * trim.TRIM_STEP}) == -7
    assert trim.predict({0: 15.0}) == 63


def test_predict_follows_the_fitted_slope_either_way():
    assert trim.predict({0: 26.0, 1: 26.2, 2: 26.4}) == 5
    assert trim.predict({2: 26.4, 0: 26.0, 1: 26.2}) == 5
    assert trim.predict({0: 28.0, 1: 27.8, 2: 27.6}) == 5
    assert trim.predict({-3: 27.9, -2: 27.6}) == 0


@pytest.mark.parametrize("readings", [{}, {0: math.nan}, {0: 26.0, 1: 26.0}, {0: 26.0, 70: 27.0}])
def test_predict_bad_input(readings):
    with pytest.raises(ReadingError):
        trim.predict(readings)


def test_walk_steps_stay_within_the_swing():
    runs = trim.walk([0, -9, -8, -7, -6, -5])
    assert runs[0][0] == 0 and {code for run in runs for code in run} >= {-9, -8, -7, -6, -5}
    for run in runs:
        for before, after in zip(run, run[1:]):
            assert abs(after - before) <= trim.SWING


def test_walk_changes_one_pin_a_step_where_it_can():
    for run in trim.walk([0, 1, 2, 3, 4]):
        for before, after in zip(run, run[1:]):
            assert sum(a != b for a, b in zip(trim.pins(before), trim.pins(after))) == 1


def test_walk_follows_gray_order_whatever_the_order_given():
    assert trim.walk([0, 1, 2, 3, 4]) == [[0, 1, 3, 2, 6, 4]]
    assert trim.walk([4, 3, 2, 1, 0]) == [[0, 1, 3, 2, 6, 4]]
    assert trim.walk([5]) == [[5]]


def test_walk_crosses_code_zero_in_one_step():
    assert trim.walk([0, -2, -1, 1, 2]) == [[0, 1, 3, 2, -2, -1]]
    assert trim.walk([2, 1, -1, 0, -2]) == [[0, 1, 3, 2, -2, -1]]


def test_walk_starts_again_past_a_long_step():
    assert trim.walk([0, 30, -34]) == [[0], [30], [-34]]
    assert trim.walk([-34, 30, 0]) == [[0], [30], [-34]]


@pytest.mark.parametrize("codes", [[], [0, 64], [-65]])
def test_walk_bad_codes(codes):
    with pytest.raises(ReadingError):
        trim.walk(codes)


def test_window_is_clipped():
    assert trim.window(0) == [-2, -1, 0, 1, 2]
    assert trim.window(-63) == [-64, -63, -62, -61]
    assert trim.window(63) == [61, 62, 63]


def test_bracketed():
    assert trim.bracketed({-8: 26.9, -7: 27.05, -6: 27.2})
    assert trim.bracketed({-6: 27.2, -7: 27.05, -8: 26.9})
    assert not trim.bracketed({-5: 27.3, -4: 27.5})
    assert not trim.bracketed({-10: 26.0, -9: 26.2})
    assert trim.bracketed({-64: 27.3, -63: 27.5})
    assert trim.bracketed({62: 26.5, 63: 26.7})


# GRAY ORDER
def test_code_of_pins():
    assert trim.code_of_pins([1, 0, 0, 0, 0, 0, 0]) == -64
    assert trim.code_of_pins([0, 1, 1, 1, 1, 1, 1]) == 63
    assert trim.code_of_pins([1, 1, 1, 1, 1, 1, 0]) == -2
    assert trim.code_of_pins(trim.pins(-37)) == -37


@pytest.mark.parametrize("levels", [[0] * 6, [0, 0, 0, 0, 0, 0, 2]])
def test_garbled_pins_fail(levels):
    with pytest.raises(ReadingError):
        trim.code_of_pins(levels)


def test_gray_codes_change_one_pin_a_step():
    codes = trim.gray_codes()
    assert codes[0] == 0 and sorted(codes) == list(trim.CODES)
    for before, after in zip(codes, codes[1:]):
        assert sum(a != b for a, b in zip(trim.pins(before), trim.pins(after))) == 1
    assert codes[1:4] == [1, 3, 2]
