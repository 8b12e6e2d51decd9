# Tests of the supply-rejection figures

import numpy as np
import pytest

from measure.psrr import psrr_at, psrr_curve, worst_psrr
from measure.raw import MeasureError, RawError, read_raw, write_raw


# Ripple transfer 0.01 (1 + jf/10 kHz) / (1 + jf/10 MHz): 40 dB at low frequency
def ripple(frequency):
    s = 1j * frequency
    with np.errstate(invalid="ignore"):
        return 0.01 * (1 + s / 1e4) / (1 + s / 1e7)


def expected(frequency):
    return -20 * np.log10(np.abs(ripple(frequency)))


def ac_raw(path, frequency=None, scale=1.0, supply=1.0, drop=None, flags_real=False):
    """Write an AC sweep of VIN and VOUT; return its one plot."""
    if frequency is None:
        frequency = np.logspace(1, 7, 121)
    vin = np.full(len(frequency), supply, dtype=complex)
    vout = scale * ripple(frequency) * vin
    vectors = [("frequency", frequency.astype(complex)), ("v(vin)", vin), ("v(vout)", vout)]
    if flags_real:
        vectors = [(name, values.real) for name, values in vectors]
    if drop:
        vectors = [pair for pair in vectors if pair[0] != drop]
    write_raw(path, [("AC Analysis", vectors)])
    return read_raw(path).plot("AC Analysis")


def test_known_points(tmp_path):
    frequency, psrr = psrr_curve(ac_raw(tmp_path / "ac.raw"))
    for point in (10.0, 1e3, 1e5, 1e7):
        assert psrr_at(frequency, psrr, point) == pytest.approx(expected(point), abs=1e-6)
    assert psrr_at(frequency, psrr, 10.0) == pytest.approx(40.0, abs=1e-3)


def test_between_grid_points(tmp_path):
    frequency, psrr = psrr_curve(ac_raw(tmp_path / "ac.raw"))
    assert psrr_at(frequency, psrr, 3.3e5) == pytest.approx(expected(3.3e5), abs=0.02)


def test_factor_of_two_and_sign(tmp_path):
    frequency, psrr = psrr_curve(ac_raw(tmp_path / "ac.raw"))
    _, doubled = psrr_curve(ac_raw(tmp_path / "double.raw", scale=2.0))
    assert psrr_at(frequency, doubled, 1e3) == pytest.approx(expected(1e3) - 6.0206, abs=1e-3)
    assert psrr_at(frequency, psrr, 1e3) > 0


def test_supply_amplitude_is_divided_out(tmp_path):
    frequency, psrr = psrr_curve(ac_raw(tmp_path / "ac.raw", supply=0.5))
    assert psrr_at(frequency, psrr, 1e5) == pytest.approx(expected(1e5), abs=1e-6)


def test_worst_point(tmp_path):
    frequency, psrr = psrr_curve(ac_raw(tmp_path / "ac.raw"))
    value, where = worst_psrr(frequency, psrr)
    assert where == pytest.approx(1e7, rel=1e-6)
    assert value == pytest.approx(expected(1e7), abs=1e-6)
    value, where = worst_psrr(frequency, -psrr)
    assert where == pytest.approx(10.0)
    assert value == pytest.approx(-expected(10.0), abs=1e-6)


def test_outside_the_sweep_fails(tmp_path):
    frequency, psrr = psrr_curve(ac_raw(tmp_path / "ac.raw"))
    with pytest.raises(MeasureError):
        psrr_at(frequency, psrr, 2e7)
    with pytest.raises(MeasureError):
        psrr_at(frequency, psrr, 5.0)


@pytest.mark.parametrize("case", ["missing_vin", "transient", "nan", "one_point", "zero_ripple"])
def test_bad_sweep_fails(tmp_path, case):
    frequency = np.logspace(1, 7, 121)
    if case == "missing_vin":
        plot = ac_raw(tmp_path / "ac.raw", drop="v(vin)")
    elif case == "transient":
        plot = ac_raw(tmp_path / "ac.raw", flags_real=True)
    elif case == "nan":
        frequency[50] = np.nan
        plot = ac_raw(tmp_path / "ac.raw", frequency=frequency)
    elif case == "one_point":
        plot = ac_raw(tmp_path / "ac.raw", frequency=frequency[:1])
    else:
        plot = ac_raw(tmp_path / "ac.raw", scale=0.0)
    with pytest.raises(MeasureError):
        psrr_curve(plot)


def test_truncated_raw_fails(tmp_path):
    ac_raw(tmp_path / "ac.raw")
    blob = (tmp_path / "ac.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(blob[: len(blob) - 100])
    with pytest.raises(RawError):
        read_raw(tmp_path / "cut.raw")
