# Tests of the worst-case pickers

import math

import pytest

from measure.worst import worst_abs, worst_max, worst_min, worst_two_sided


def both_orders(pairs):
    return [list(pairs), list(reversed(pairs))]


@pytest.mark.parametrize("pairs", both_orders([(1.5, "tt"), (4.25, "ss_hot")]))
def test_worst_max(pairs):
    assert worst_max(pairs) == (4.25, "ss_hot")


@pytest.mark.parametrize("pairs", both_orders([(-0.5, "ff_cold"), (2.0, "tt")]))
def test_worst_min(pairs):
    assert worst_min(pairs) == (-0.5, "ff_cold")


@pytest.mark.parametrize("pairs", both_orders([(-7.5, "ss_cold"), (3.0, "tt"), (6.0, "ff_hot")]))
def test_worst_abs_keeps_the_sign(pairs):
    assert worst_abs(pairs) == (-7.5, "ss_cold")


@pytest.mark.parametrize("pairs", both_orders([(7.5, "ss_cold"), (-3.0, "tt")]))
def test_worst_abs_positive(pairs):
    assert worst_abs(pairs) == (7.5, "ss_cold")


@pytest.mark.parametrize("pairs", both_orders([(-8.0, "a"), (9.0, "b"), (1.0, "c")]))
def test_two_sided_nearest_to_the_high_limit(pairs):
    # Margins to [-10, 10]: 2, 1, 9.
    assert worst_two_sided(pairs, -10, 10) == (9.0, "b")


@pytest.mark.parametrize("pairs", both_orders([(-9.5, "a"), (9.0, "b")]))
def test_two_sided_nearest_to_the_low_limit(pairs):
    assert worst_two_sided(pairs, -10, 10) == (-9.5, "a")


@pytest.mark.parametrize("pairs", both_orders([(-12.0, "a"), (10.5, "b"), (0.0, "c")]))
def test_two_sided_furthest_beyond_a_limit(pairs):
    # -12 lies 2 beyond the low limit, 10.5 only 0.5 beyond the high one.
    assert worst_two_sided(pairs, -10, 10) == (-12.0, "a")


@pytest.mark.parametrize("pairs", both_orders([(1.170, "a"), (1.2315, "b"), (1.200, "c")]))
def test_two_sided_window_off_zero(pairs):
    # Margins to [1.164, 1.236]: 0.006, 0.0045 and 0.036.
    assert worst_two_sided(pairs, 1.164, 1.236) == (1.2315, "b")


@pytest.mark.parametrize("pairs", both_orders([(40.0, "a"), (60.0, "b")]))
def test_two_sided_with_one_limit(pairs):
    assert worst_two_sided(pairs, 45, None) == (40.0, "a")
    assert worst_two_sided(pairs, None, 50) == (60.0, "b")


@pytest.mark.parametrize("picker", [worst_max, worst_min, worst_abs])
def test_empty_and_nan_fail(picker):
    with pytest.raises(ValueError, match="no values"):
        picker([])
    with pytest.raises(ValueError, match="NaN"):
        picker([(1.0, "a"), (math.nan, "b")])
    with pytest.raises(ValueError):
        picker([(1.0, "a"), ("x", "b")])


def test_two_sided_empty_nan_and_bad_limits_fail():
    with pytest.raises(ValueError, match="no values"):
        worst_two_sided([], -1, 1)
    with pytest.raises(ValueError, match="NaN"):
        worst_two_sided([(math.nan, "a")], -1, 1)
    with pytest.raises(ValueError, match="above"):
        worst_two_sided([(0.0, "a")], 1, -1)
    with pytest.raises(ValueError, match="at least one limit"):
        worst_two_sided([(0.0, "a")], None, None)
    with pytest.raises(ValueError, match="NaN"):
        worst_two_sided([(0.0, "a")], math.nan, 1)


def test_single_value_and_generator():
    assert worst_max(iter([(3.0, "only")])) == (3.0, "only")
    assert worst_two_sided(((v, str(v)) for v in (0.0, 0.9)), -1, 1) == (0.9, "0.9")
