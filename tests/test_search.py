import pytest

from kotis.search import bisect_crossing, first_true, first_true_near, line_root


def recording(threshold):
    seen = []

    def decide(code):
        seen.append(code)
        return code >= threshold
    return decide, seen


@pytest.mark.parametrize("threshold", [1, 37, 64, 65, 126])
def test_first_true_finds_the_first_hot_code(threshold):
    decide, seen = recording(threshold)
    assert first_true(0, 127, decide) == (threshold, False)
    assert len(seen) <= 8 and len(set(seen)) == len(seen)


def test_first_true_saturates_at_both_ends():
    assert first_true(0, 127, lambda code: False) == (127, True)
    assert first_true(0, 127, lambda code: True) == (0, True)
    assert first_true(-8, 7, lambda code: code >= -3) == (-3, False)


def test_crossing_found_within_resolution():
    assert bisect_crossing(lambda t: t > 81.37, 79.0, 83.0, 0.05) == pytest.approx(81.37, abs=0.05)


def test_crossing_outside_the_bracket_widens_it_either_side():
    assert bisect_crossing(lambda t: t > 90.4, 79.0, 83.0, 0.05) == pytest.approx(90.4, abs=0.05)
    assert bisect_crossing(lambda t: t > 70.2, 79.0, 83.0, 0.05) == pytest.approx(70.2, abs=0.05)


def test_widening_reuses_the_decided_end():
    calls = []

    def decide(temperature):
        calls.append(temperature)
        return temperature > 89.3

    assert bisect_crossing(decide, 89.8, 90.2, 0.1) == pytest.approx(89.3, abs=0.05)
    assert len(calls) == len(set(calls)) == 2 + 2 + 3
    assert calls[:4] == pytest.approx([89.8, 90.2, 89.4, 88.6])


def test_a_bracket_that_holds_after_its_last_move_is_kept():
    # the sixth move reaches 80.2 + 0.4 * 63 = 105.4, just past the crossing
    assert bisect_crossing(lambda t: t > 105.0, 79.8, 80.2, 0.1) == pytest.approx(105.0, abs=0.05)


def test_a_falling_decision_fails():
    with pytest.raises(ValueError):
        bisect_crossing(lambda t: t < 80.0, 79.0, 81.0, 0.05)


def test_a_decision_that_never_turns_fails():
    with pytest.raises(ValueError):
        bisect_crossing(lambda t: False, 79.0, 83.0, 0.05)


def test_reversed_bracket_fails():
    with pytest.raises(ValueError):
        bisect_crossing(lambda t: t > 80, 83.0, 79.0, 0.05)


@pytest.mark.parametrize("threshold", [-8, -3, 0, 1, 37, 64, 70, 126, 127])
@pytest.mark.parametrize("guess", [0, 40, 64, 66, 127])
def test_first_true_near_agrees_with_the_bisection(threshold, guess):
    decide, seen = recording(threshold)
    low = -8 if threshold < 0 else 0
    expected = first_true(low, 127, lambda code: code >= threshold)
    assert first_true_near(low, 127, guess, decide) == expected
    assert len(set(seen)) == len(seen)


def test_a_good_guess_takes_two_decisions():
    decide, seen = recording(65)
    assert first_true_near(0, 127, 65, decide) == (65, False)
    assert sorted(seen) == [64, 65]


def test_first_true_near_saturates_at_both_ends():
    assert first_true_near(0, 127, 64, lambda code: False) == (127, True)
    assert first_true_near(0, 127, 64, lambda code: True) == (0, True)


def test_line_root_of_a_rising_and_a_falling_line():
    assert line_root([78.0, 82.0], [-0.004, 0.012], 60, 100) == pytest.approx(79.0)
    assert line_root([78.0, 82.0], [0.012, -0.004], 60, 100) == pytest.approx(81.0)
    assert line_root([82.0, 78.0], [-0.004, 0.012], 60, 100) == pytest.approx(81.0)


def test_line_root_outside_the_reach_or_flat_is_none():
    assert line_root([78.0, 82.0], [0.010, 0.012], 60, 100) is None
    assert line_root([78.0, 82.0], [0.01, 0.01], 60, 100) is None


def test_line_root_of_one_point_fails():
    with pytest.raises(ValueError):
        line_root([80.0, 80.0], [0.0, 1.0], 60, 100)
