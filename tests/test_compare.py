# Tests of the waveform comparison

import numpy as np
import pytest

from measure.compare import difference, settled_difference
from measure.raw import MeasureError


def irregular_time(seed, stop=1e-3, count=2000):
    """Sorted time points from 0 to STOP with uneven steps."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2, 1.8, size=count)
    return np.concatenate(([0.0], np.cumsum(steps) / np.sum(steps) * stop))


def test_ramp_against_flat_gives_exact_figures():
    time_a = irregular_time(1)
    time_b = irregular_time(2, count=300)
    ramp = 1.2 + 0.1 * time_a / 1e-3
    flat = np.full(len(time_b), 1.2)
    result = difference(time_a, ramp, time_b, flat, 0.0, 1e-3)
    assert result["largest"] == pytest.approx(0.1, rel=1e-9)
    assert result["largest_time"] == pytest.approx(1e-3, rel=1e-9)
    assert result["rms"] == pytest.approx(0.1 / np.sqrt(3), rel=1e-9)


def test_factor_of_two_and_swapped_order_are_seen():
    time = irregular_time(3)
    base = 1.2 + 0.05 * np.sin(2 * np.pi * time / 2.5e-4)
    once = difference(time, base, time, np.full(len(time), 1.2), 0.0, 1e-3)
    twice = difference(time, 1.2 + 2 * (base - 1.2), time, np.full(len(time), 1.2), 0.0, 1e-3)
    swapped = difference(time, np.full(len(time), 1.2), time, base, 0.0, 1e-3)
    assert once["rms"] == pytest.approx(0.05 / np.sqrt(2), rel=2e-3)
    assert twice["rms"] == pytest.approx(2 * once["rms"], rel=1e-9)
    assert abs(once["largest"]) == pytest.approx(0.05, rel=1e-3)
    assert swapped["largest"] == pytest.approx(-once["largest"], rel=1e-9)


def test_edge_between_points_of_the_other_grid():
    # A step at 0.5 ms on a fine grid against a coarse grid that jumps over it.
    fine = np.linspace(0.0, 1e-3, 1001)
    coarse = np.array([0.0, 0.25e-3, 0.75e-3, 1e-3])
    stepped = np.where(fine < 0.5e-3, 0.0, 1.0)
    result = difference(fine, stepped, coarse, np.zeros(4), 0.0, 1e-3)
    assert result["largest"] == pytest.approx(1.0)
    assert result["rms"] == pytest.approx(np.sqrt(0.5), rel=2e-3)


def test_window_selects_part_of_the_record():
    time = irregular_time(4)
    ramp = time / 1e-3
    result = difference(time, ramp, time, np.zeros(len(time)), 0.2e-3, 0.4e-3)
    assert result["largest"] == pytest.approx(0.4, rel=1e-9)
    assert result["rms"] == pytest.approx(np.sqrt((0.4**3 - 0.2**3) / 3 / 0.2), rel=1e-9)


def test_settled_means_and_sign():
    time = irregular_time(5)
    model = np.full(len(time), 40e-6)
    transistors = np.where(time < 0.5e-3, 0.4e-6, 80e-6)
    mean_model, mean_transistors, delta = settled_difference(
        time, model, time, transistors, 0.6e-3, 0.9e-3
    )
    assert mean_model == pytest.approx(40e-6)
    assert mean_transistors == pytest.approx(80e-6)
    assert delta == pytest.approx(-40e-6)
    assert settled_difference(time, transistors, time, model, 0.6e-3, 0.9e-3)[2] == pytest.approx(40e-6)


@pytest.mark.parametrize(
    "case",
    ["outside", "nan", "short", "unequal", "backwards", "empty_window"],
)
def test_bad_input_fails(case):
    time = irregular_time(6)
    values = np.full(len(time), 1.2)
    start, end = 0.1e-3, 0.9e-3
    other_time, other = time.copy(), values.copy()
    if case == "outside":
        end = 1.5e-3
    elif case == "nan":
        other[100] = np.nan
    elif case == "short":
        other_time, other = other_time[:1], other[:1]
    elif case == "unequal":
        other = other[:-5]
    elif case == "backwards":
        other_time = other_time[::-1]
    elif case == "empty_window":
        end = start
    with pytest.raises(MeasureError):
        difference(time, values, other_time, other, start, end)
