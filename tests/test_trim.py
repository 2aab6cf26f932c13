import math

import pytest

from gorcdc.counting import CountingError
from gorcdc.trim import (CODES, TrimError, code_for_ratio, code_from_counts, gain_ratio, next_code,
                         neighbour, pick)


def test_law_is_monotonic_with_steps_under_two_percent():
    ratios = [gain_ratio(code) for code in range(CODES)]
    steps = [b / a for a, b in zip(ratios, ratios[1:])]
    assert ratios[0] == 1
    assert all(1 < step <= 1.020 for step in steps)
    assert ratios[-1] > 1.75


def test_known_codes():
    # code 8 adds the first output segment, code 7 removes all three diode units
    assert gain_ratio(8) == pytest.approx(1.1607)
    assert gain_ratio(7) == pytest.approx(1 / (1 - 0.1215))
    assert code_for_ratio(gain_ratio(13)) == 13
    assert code_for_ratio(0.5) == 0
    assert code_for_ratio(3.0) == CODES - 1


def test_neighbour_follows_the_side_of_the_ratio():
    middle = gain_ratio(13)
    assert neighbour(13, middle * 1.005) == 14
    assert neighbour(13, middle / 1.005) == 12
    assert neighbour(0, 0.9) == 1
    assert neighbour(CODES - 1, 5.0) == CODES - 2


def test_code_from_counts():
    # 1,000 clocks at 1 MHz: 1,250 and 2,700 steps are 250 and 540 kHz, a 290 kHz span
    code, span = code_from_counts(1250, 2700, 1000, 1e6, 400e3)
    assert span == pytest.approx(290e3)
    assert code == code_for_ratio(400 / 290)
    # one step more at the top moves the span by 0.2 kHz only
    assert code_from_counts(1250, 2701, 1000, 1e6, 400e3)[0] == code


@pytest.mark.parametrize("candidates", [[(12, 396e3), (13, 403e3)], [(13, 403e3), (12, 396e3)]])
def test_pick_nearest_in_either_order(candidates):
    assert pick(candidates, 400e3) == (13, 403e3)


def test_pick_tie_takes_lower_code():
    assert pick([(14, 404e3), (13, 396e3)], 400e3) == (13, 396e3)


@pytest.mark.parametrize("code", [-1, CODES, 3.0, True, "7"])
def test_bad_code(code):
    with pytest.raises(TrimError):
        gain_ratio(code)


@pytest.mark.parametrize("ratio", [0, -1.2, math.nan, math.inf, None])
def test_bad_ratio(ratio):
    with pytest.raises(TrimError):
        code_for_ratio(ratio)


def test_pick_needs_candidates():
    with pytest.raises(TrimError):
        pick([], 400e3)


def test_next_code_walks_until_bracketed():
    assert next_code({13: 390e3, 14: 395e3}, 400e3) == 15
    assert next_code({13: 410e3, 12: 405e3}, 400e3) == 11
    assert next_code({13: 395e3, 14: 404e3}, 400e3) is None
    assert next_code({CODES - 1: 380e3}, 400e3) is None
    assert next_code({0: 420e3}, 400e3) is None


def test_next_code_needs_a_count():
    with pytest.raises(TrimError):
        next_code({}, 400e3)


def test_nearest_code_is_on_a_log_scale():
    # between the geometric mean of two codes' ratios (the log-scale midpoint) and their
    # arithmetic mean (the linear one), log picks the upper code and linear the lower
    low, high = gain_ratio(20), gain_ratio(21)
    geometric, arithmetic = math.sqrt(low * high), (low + high) / 2
    ratio = (geometric + arithmetic) / 2
    assert geometric < ratio < arithmetic
    assert min(range(CODES), key=lambda code: abs(gain_ratio(code) - ratio)) == 20
    assert code_for_ratio(ratio) == 21


@pytest.mark.parametrize("n_low, n_high", [(2700, 1250), (1250, 1250)])
def test_counts_not_rising_raise_a_trim_error(n_low, n_high):
    with pytest.raises(TrimError, match="not above") as caught:
        code_from_counts(n_low, n_high, 1000, 1e6, 400e3)
    assert not isinstance(caught.value, CountingError)


def test_bad_count_arguments_raise_a_trim_error():
    for arguments in [(1250, 2700, 0, 1e6), (-1, 2700, 1000, 1e6), (1250, 2700.0, 1000, 1e6)]:
        with pytest.raises(TrimError) as caught:
            code_from_counts(*arguments, 400e3)
        assert not isinstance(caught.value, CountingError)
