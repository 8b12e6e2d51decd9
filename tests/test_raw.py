# Tests of the ngspice raw file reader

import re
from pathlib import Path

import numpy as np
import pytest
from cli import run_measure, run_ngspice

from measure.raw import MeasureError, RawError, format_number, read_raw, run_folder, write_raw

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIGURE_LINE = re.compile(r"^\s*\S+\s*=\s*\S+\s*$", re.M)

R1, R2, C1 = 1e3, 1e6, 1e-9


def ngspice_files(tmp_path):
    """Run the RC deck; return the (ascii, binary) raw files it writes."""
    run_ngspice(CASES / "rc_multi.cir", tmp_path)
    return tmp_path / "rc_multi_asc.raw", tmp_path / "rc_multi_bin.raw"


@pytest.fixture(scope="module")
def binary_raw(tmp_path_factory):
    return ngspice_files(tmp_path_factory.mktemp("rc"))[1]


def check_rc_plots(raw):
    kinds = [p.plotname for p in raw.plots]
    assert kinds == [
        "Operating Point",
        "AC Analysis",
        "DC transfer characteristic",
        "Transient Analysis",
    ]
    op = raw.plot("Operating Point")
    assert op.vector("v(out)") == pytest.approx([R2 / (R1 + R2)], rel=1e-12)

    ac = raw.plot("AC Analysis")
    assert ac.is_complex
    freq = ac.vector("frequency")
    assert np.all(freq.imag == 0)
    assert freq.real[0] == pytest.approx(1e3) and freq.real[-1] == pytest.approx(1e6)
    z = 1.0 / (1.0 / R2 + 2j * np.pi * freq.real * C1)
    expected = z / (R1 + z)
    assert np.allclose(ac.vector("v(out)"), expected, rtol=1e-9, atol=0)
    assert np.allclose(ac.vector("i(vm)"), expected / R2, rtol=1e-9, atol=0)

    dc = raw.plot("DC transfer characteristic")
    assert dc.names[0] == "i(i-sweep)"
    sweep = dc.scale
    assert np.allclose(sweep, [0, 0.5e-3, 1e-3, 1.5e-3, 2e-3], rtol=1e-12, atol=1e-15)
    r_par = R1 * R2 / (R1 + R2)
    vout = R2 / (R1 + R2) - sweep * r_par
    assert np.allclose(dc.vector("v(out)"), vout, rtol=1e-9, atol=1e-12)
    assert np.allclose(dc.vector("i(vm)"), vout / R2, rtol=1e-9, atol=1e-15)

    tran = raw.plot("Transient Analysis")
    time = tran.vector("time")
    assert time[0] == 0 and time[-1] == pytest.approx(3e-6)
    assert np.all(np.diff(time) > 0)
    vin = tran.vector("v(in)")
    assert np.all(vin[time < 0.99e-6] == 0)
    assert np.allclose(vin[(time > 1.002e-6) & (time < 2.9e-6)], 1.0)


def test_binary_file(binary_raw):
    check_rc_plots(read_raw(binary_raw))


def test_ngspice_ascii_and_binary_agree(tmp_path):
    ascii_path, binary_path = ngspice_files(tmp_path)
    ascii_raw = read_raw(ascii_path)
    binary_raw = read_raw(binary_path)
    check_rc_plots(ascii_raw)
    check_rc_plots(binary_raw)
    for a, b in zip(ascii_raw.plots, binary_raw.plots):
        assert a.names == b.names
        for name in a.names:
            assert np.allclose(a.vector(name), b.vector(name), rtol=1e-14, atol=1e-300)


def test_names_are_case_insensitive(binary_raw):
    ac = read_raw(binary_raw).plot("ac analysis")
    assert np.array_equal(ac.vector("V(OUT)"), ac.vector("v(out)"))
    assert np.array_equal(ac.vector("FREQUENCY"), ac.vector("frequency"))
    assert np.array_equal(ac.vector("vm#branch"), ac.vector("i(vm)"))
    assert "I(VM)" in ac and "v(nothing)" not in ac


def test_write_read_round_trip(tmp_path):
    freq = np.logspace(0, 6, 13)
    h = 1.0 / (1.0 + 1j * freq / 1e3)
    time = np.linspace(0, 1e-6, 7)
    plots = [
        ("AC Analysis", [("frequency", freq), ("v(a)", h), ("i(vx)", -2 * h)]),
        ("Transient Analysis", [("time", time), ("v(b)", np.sin(time * 1e6))]),
    ]
    for binary in (True, False):
        path = tmp_path / f"round_{binary}.raw"
        write_raw(path, plots, binary=binary)
        raw = read_raw(path)
        ac = raw.plot("AC")
        assert np.allclose(ac.vector("frequency").real, freq, rtol=1e-15)
        assert np.allclose(ac.vector("v(a)"), h, rtol=1e-15)
        assert np.allclose(ac.vector("i(vx)"), -2 * h, rtol=1e-15)
        tran = raw.plot("Transient")
        assert not tran.is_complex
        assert np.allclose(tran.vector("v(b)"), np.sin(time * 1e6), rtol=1e-15, atol=1e-300)


def test_binary_truncated_fails(tmp_path, binary_raw):
    blob = (binary_raw).read_bytes()
    path = tmp_path / "cut.raw"
    path.write_bytes(blob[:-20])
    with pytest.raises(RawError, match="truncated data: header says 73 points, file holds only 72"):
        read_raw(path)


def test_binary_truncated_in_an_early_plot_fails(tmp_path, binary_raw):
    blob = (binary_raw).read_bytes()
    start = blob.index(b"Plotname: AC Analysis")
    data = blob.index(b"Binary:\n", start) + len(b"Binary:\n")
    path = tmp_path / "cut.raw"
    path.write_bytes(blob[: data + 100])
    with pytest.raises(RawError, match="truncated data: header says 16 points"):
        read_raw(path)


def test_ascii_truncated_fails(tmp_path):
    ascii_path, _ = ngspice_files(tmp_path)
    lines = ascii_path.read_text().splitlines(keepends=True)
    ascii_path.write_text("".join(lines[:-5]))
    with pytest.raises(RawError, match="truncated data: header says 73 points, file holds only 72"):
        read_raw(ascii_path)


def test_ascii_garbled_value_fails(tmp_path):
    path = tmp_path / "a.raw"
    write_raw(path, [("Transient Analysis", [("time", [0.0, 1.0]), ("v(a)", [1.0, 2.0])])], binary=False)
    text = path.read_text().replace("2.000000000000000e+00", "2.0000x0", 1)
    path.write_text(text)
    with pytest.raises(RawError, match="garbled value"):
        read_raw(path)


def test_garbled_header_fails(tmp_path):
    path = tmp_path / "a.raw"
    write_raw(path, [("Transient Analysis", [("time", [0.0, 1.0]), ("v(a)", [1.0, 2.0])])])
    blob = path.read_bytes().replace(b"No. Points: 2", b"No. Points: two")
    path.write_bytes(blob)
    with pytest.raises(RawError, match="garbled 'No. Points"):
        read_raw(path)
    path.write_bytes(b"this is not a raw file\n")
    with pytest.raises(RawError, match="garbled header line"):
        read_raw(path)


def test_wrong_variable_count_fails(tmp_path):
    path = tmp_path / "a.raw"
    write_raw(path, [("Transient Analysis", [("time", [0.0, 1.0]), ("v(a)", [1.0, 2.0])])])
    path.write_bytes(path.read_bytes().replace(b"No. Variables: 2", b"No. Variables: 3"))
    with pytest.raises(RawError):
        read_raw(path)


def test_trailing_garbage_fails(tmp_path):
    path = tmp_path / "a.raw"
    write_raw(path, [("Transient Analysis", [("time", [0.0, 1.0]), ("v(a)", [1.0, 2.0])])])
    path.write_bytes(path.read_bytes() + b"\x01\x02garbage")
    with pytest.raises(RawError):
        read_raw(path)


def test_missing_and_empty_file_fail(tmp_path):
    with pytest.raises(RawError, match="does not exist"):
        read_raw(tmp_path / "none.raw")
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawError, match="is empty"):
        read_raw(tmp_path / "empty.raw")


def test_missing_vector_fails(binary_raw):
    raw = read_raw(binary_raw)
    with pytest.raises(RawError, match=r"vector 'v\(nothing\)' not found in plot 'AC Analysis'"):
        raw.plot("AC Analysis").vector("v(nothing)")


def test_plot_selection_fails_when_absent_or_ambiguous(tmp_path, binary_raw):
    raw = read_raw(binary_raw)
    with pytest.raises(RawError, match="no 'Noise' plot"):
        raw.plot("Noise")
    with pytest.raises(RawError, match="expected exactly one"):
        raw.plot()
    path = tmp_path / "two.raw"
    tran = ("Transient Analysis", [("time", [0.0, 1.0]), ("v(a)", [1.0, 2.0])])
    write_raw(path, [tran, tran])
    with pytest.raises(RawError, match="2 'Transient Analysis' plots"):
        read_raw(path).plot("Transient Analysis")


def test_empty_plot_has_no_vector(tmp_path):
    path = tmp_path / "a.raw"
    write_raw(path, [("Transient Analysis", [("time", []), ("v(a)", [])])])
    with pytest.raises(RawError, match="no data points"):
        read_raw(path).plot().vector("v(a)")


def test_run_folder(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasureError, match="no run folder"):
        run_folder(None)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert run_folder(None) == tmp_path
    other = tmp_path / "other"
    other.mkdir()
    assert run_folder(str(other)) == other
    with pytest.raises(MeasureError, match="does not exist"):
        run_folder(str(tmp_path / "nothing"))


def test_number_format_is_plain():
    assert format_number(52.3123456) == "52.3123"
    assert format_number(1234567.0) == "1234570"
    assert format_number(-0.0000123456) == "-0.0000123456"
    for value in (1e-9, 3e8, -45.5):
        text = format_number(value)
        assert "e" not in text.lower()
        assert float(text) == pytest.approx(value, rel=1e-5)


def test_cli_reports_raw_errors_without_figures(tmp_path):
    # A transient CLI run on a truncated step.raw exits non-zero with no figure line.
    time = np.linspace(0, 80e-6, 801)
    path = tmp_path / "step.raw"
    write_raw(path, [("Transient Analysis", [("time", time), ("v(vout)", 1.2 + 0 * time)])])
    path.write_bytes(path.read_bytes()[:-8])
    args = ["step", "--rise", "20u", "--rise-end", "21u", "--fall", "60u", "--fall-end", "61u"]
    run = run_measure("transient", args, tmp_path)
    assert run.returncode != 0
    assert not FIGURE_LINE.search(run.stdout)
    assert "truncated data" in run.stderr
