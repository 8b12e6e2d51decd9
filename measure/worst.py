# Worst-case pickers over (value, where) pairs

import math


def _pairs(values):
    pairs = []
    for item in values:
        try:
            value, where = item
        except (TypeError, ValueError):
            raise ValueError(f"expected a (value, where) pair, got {item!r}")
        try:
            number = float(value)
        except (TypeError, ValueError):
            raise ValueError(f"value {value!r} at {where!r} is not a number")
        if math.isnan(number):
            raise ValueError(f"value at {where!r} is NaN")
        pairs.append((value, where))
    if not pairs:
        raise ValueError("no values to pick from")
    return pairs


def _pick(values, key):
    pairs = _pairs(values)
    best = pairs[0]
    for pair in pairs[1:]:
        if key(pair) > key(best):
            best = pair
    return best


def worst_max(values):
    """The pair with the largest value."""
    return _pick(values, lambda pair: float(pair[0]))


def worst_min(values):
    """The pair with the smallest value."""
    return _pick(values, lambda pair: -float(pair[0]))


def worst_abs(values):
    """The pair with the largest magnitude; the value keeps its sign."""
    return _pick(values, lambda pair: abs(float(pair[0])))


def margin(value, low=None, high=None):
    """Distance of VALUE inside [LOW, HIGH]; negative beyond a limit."""
    margins = []
    if low is not None:
        margins.append(float(value) - float(low))
    if high is not None:
        margins.append(float(high) - float(value))
    return min(margins)


def worst_two_sided(values, low, high):
    """The pair with the smallest margin to [LOW, HIGH]; the value keeps its sign.

    Either limit may be None for a one-sided range.
    """
    if low is None and high is None:
        raise ValueError("give at least one limit")
    for limit in (low, high):
        if limit is not None and math.isnan(float(limit)):
            raise ValueError("a limit is NaN")
    if low is not None and high is not None and float(low) > float(high):
        raise ValueError(f"low limit {low} is above high limit {high}")
    return _pick(values, lambda pair: -margin(pair[0], low, high))
