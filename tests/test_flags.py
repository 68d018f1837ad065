import pytest

from kotis.flags import errors, expected


def test_expected_flags_between_thresholds():
    assert expected(75) == [1, 1, 0, 0, 0, 0]
    assert expected(114) == [1, 1, 1, 1, 1, 1]
    assert expected(-20) == [0] * 6


def test_flags_near_a_threshold_are_not_judged():
    assert expected(95) == [1, 1, 1, 1, 0, 0]
    assert expected(81) == [1, 1, None, 0, 0, 0]


def test_errors_count_each_wrong_flag():
    assert errors([1, 1, 0, 0, 0, 0], 75) == 0
    assert errors([1, 0, 0, 0, 0, 1], 75) == 2
    assert errors([0, 0, 0, 0, 0, 0], 114) == 6


def test_swapped_flag_order_is_caught():
    assert errors([0, 0, 0, 0, 1, 1], 75) == 4


@pytest.mark.parametrize("flags", [[1, 1, 0], [1, 1, 0, 0, 0, None], [1, 1, 0, 0, 0, 2]])
def test_garbled_flags_fail(flags):
    with pytest.raises(ValueError):
        errors(flags, 75)
