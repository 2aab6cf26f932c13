import math

import pytest

from gorcdc.trim import CODES, MAX_WALK, TrimError, code_for_ratio, gain_ratio, next_code, pick, search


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


class Part:
    """Counted spans of a part whose gain follows the design law to the given power."""

    def __init__(self, span0, power=1.0):
        self.span0, self.power, self.counted = span0, power, []

    def __call__(self, code):
        self.counted.append(code)
        return self.span0 * gain_ratio(code) ** self.power


def test_search_on_the_design_law_counts_one_neighbour():
    part = Part(290e3)
    computed, span0, spans, chosen = search(part, 400e3)
    assert span0 == 290e3
    assert computed == code_for_ratio(400 / 290)
    assert part.counted[:2] == [0, computed]
    assert len(part.counted) == 3 and abs(part.counted[2] - computed) == 1
    assert min(spans.values()) < 400e3 <= max(spans.values())
    assert chosen in spans


@pytest.mark.parametrize("power, side", [(0.9, 1), (1.1, -1)])
def test_search_takes_the_side_that_the_counts_show(power, side):
    # a law weaker than the design law leaves the computed code short, a stronger one long
    part = Part(290e3, power)
    computed, _, spans, chosen = search(part, 400e3)
    assert part.counted[2:] == [computed + side * k for k in range(1, len(part.counted) - 1)]
    assert min(spans.values()) < 400e3 <= max(spans.values())
    assert chosen == pick(list(spans.items()), 400e3)[0]


def test_search_stops_at_the_end_of_the_range():
    part = Part(150e3)
    computed, _, spans, chosen = search(part, 400e3)
    assert computed == chosen == CODES - 1
    assert part.counted == [0, CODES - 1]


def test_search_stops_after_its_walk():
    part = Part(290e3, 0.5)
    computed, _, spans, chosen = search(part, 400e3)
    assert len(part.counted) == 2 + MAX_WALK
    assert max(spans.values()) < 400e3
    assert chosen == computed + MAX_WALK


def test_search_reuses_code_0():
    part = Part(500e3)
    computed, _, spans, chosen = search(part, 400e3)
    assert computed == chosen == 0
    assert part.counted == [0]


@pytest.mark.parametrize("span0", [0.0, -290e3, math.nan, math.inf, None])
def test_search_needs_a_span_at_code_0(span0):
    with pytest.raises(TrimError):
        search(lambda code: span0, 400e3)
