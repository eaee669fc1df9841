# =============================================================================
# test_raw.py
# Raw reader tests on written and simulated files
# =============================================================================

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from howlo.raw import RawError, read_raw

CASES = Path(__file__).parent / "cases"


# -----------------------------------------------------------------------------
# Writers in the layout ngspice uses
# -----------------------------------------------------------------------------

def header(names, points, flags="real", plotname="Transient Analysis", count=None):
    kinds = ["time" if k == 0 else "voltage" for k in range(len(names))]
    lines = [
        "Title: written by the test",
        "Date: Thu Jan  1 00:00:00  1970",
        f"Plotname: {plotname}",
        f"Flags: {flags}",
        f"No. Variables: {len(names) if count is None else count}",
        f"No. Points: {points}",
        "Variables:",
    ]
    lines += [f"\t{k}\t{name}\t{kind}" for k, (name, kind) in enumerate(zip(names, kinds))]
    return "\n".join(lines) + "\n"


def binary_plot(names, values, **options):
    values = np.asarray(values)
    text = header(names, values.shape[0], **options) + "Binary:\n"
    if np.iscomplexobj(values):
        pairs = np.stack([values.real, values.imag], axis=-1)
        return text.encode() + pairs.astype("<f8").tobytes()
    return text.encode() + values.astype("<f8").tobytes()


def ascii_plot(names, values, **options):
    values = np.asarray(values)
    lines = [header(names, values.shape[0], **options) + "Values:"]
    for index, row in enumerate(values):
        fields = [f"{x.real:.15e},{x.imag:.15e}" if np.iscomplexobj(values) else f"{x:.15e}"
                  for x in row]
        lines.append(f" {index}\t{fields[0]}")
        lines += [f"\t{field}" for field in fields[1:]]
        lines.append("")
    return ("\n".join(lines) + "\n").encode()


REAL_NAMES = ["time", "V(OUT)", "i(vdd)"]
REAL_VALUES = np.array([
    [0.0,   0.0,  -1e-3],
    [1e-12, 0.25, -2e-3],
    [3e-12, 0.5,  -3e-3],
    [4e-12, -0.1, -4e-3],
])

COMPLEX_NAMES = ["frequency", "v(tp)", "v(tn)"]
COMPLEX_VALUES = np.array([
    [1e9,  1 + 2j,   -1 - 2j],
    [1e10, 0.5 - 1j, -0.5 + 1j],
    [1e11, 3e-3j,    -3e-3j],
])


def write(tmp_path, data, name="plot.raw"):
    path = tmp_path / name
    path.write_bytes(data)
    return path


# -----------------------------------------------------------------------------
# Written files
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("writer", [binary_plot, ascii_plot], ids=["binary", "ascii"])
def test_real_plot(tmp_path, writer):
    vectors = read_raw(write(tmp_path, writer(REAL_NAMES, REAL_VALUES)))
    assert list(vectors) == ["time", "v(out)", "i(vdd)"]
    for index, name in enumerate(vectors):
        assert vectors[name].dtype == float
        assert np.array_equal(vectors[name], REAL_VALUES[:, index])


@pytest.mark.parametrize("writer", [binary_plot, ascii_plot], ids=["binary", "ascii"])
def test_complex_plot(tmp_path, writer):
    data = writer(COMPLEX_NAMES, COMPLEX_VALUES, flags="complex", plotname="AC Analysis")
    vectors = read_raw(write(tmp_path, data))
    assert vectors["frequency"].dtype == float
    assert np.array_equal(vectors["frequency"], COMPLEX_VALUES[:, 0].real)
    assert vectors["v(tp)"].dtype == complex
    assert np.array_equal(vectors["v(tp)"], COMPLEX_VALUES[:, 1])
    assert np.array_equal(vectors["v(tn)"], COMPLEX_VALUES[:, 2])


@pytest.mark.parametrize("writer", [binary_plot, ascii_plot], ids=["binary", "ascii"])
def test_last_plot_is_returned(tmp_path, writer):
    first = writer(REAL_NAMES, REAL_VALUES)
    second = writer(COMPLEX_NAMES, COMPLEX_VALUES, flags="complex", plotname="AC Analysis")
    vectors = read_raw(write(tmp_path, first + second))
    assert list(vectors) == COMPLEX_NAMES
    vectors = read_raw(write(tmp_path, second + first))
    assert list(vectors) == ["time", "v(out)", "i(vdd)"]


@pytest.mark.parametrize("writer", [binary_plot, ascii_plot], ids=["binary", "ascii"])
def test_last_plot_values_are_returned(tmp_path, writer):
    first = writer(REAL_NAMES, REAL_VALUES)
    second = writer(REAL_NAMES, 2 * REAL_VALUES)
    vectors = read_raw(write(tmp_path, first + second))
    assert np.array_equal(vectors["v(out)"], 2 * REAL_VALUES[:, 1])


# -----------------------------------------------------------------------------
# Bad files
# -----------------------------------------------------------------------------

def test_missing_file_raises(tmp_path):
    with pytest.raises(RawError):
        read_raw(tmp_path / "none.raw")


def test_directory_raises(tmp_path):
    with pytest.raises(RawError):
        read_raw(tmp_path)


def test_empty_file_raises(tmp_path):
    with pytest.raises(RawError):
        read_raw(write(tmp_path, b""))


@pytest.mark.parametrize("cut", [1, 8, 40])
def test_truncated_binary_raises(tmp_path, cut):
    data = binary_plot(REAL_NAMES, REAL_VALUES)
    with pytest.raises(RawError):
        read_raw(write(tmp_path, data[:-cut]))


def test_truncated_binary_before_second_plot_raises(tmp_path):
    first = binary_plot(REAL_NAMES, REAL_VALUES)[:-8]
    second = binary_plot(REAL_NAMES, REAL_VALUES)
    with pytest.raises(RawError):
        read_raw(write(tmp_path, first + second))


def test_truncated_ascii_raises(tmp_path):
    data = ascii_plot(REAL_NAMES, REAL_VALUES).decode()
    cut = data[:data.rindex(" 3\t")]
    with pytest.raises(RawError):
        read_raw(write(tmp_path, cut.encode()))


def test_truncated_header_raises(tmp_path):
    data = binary_plot(REAL_NAMES, REAL_VALUES)
    with pytest.raises(RawError):
        read_raw(write(tmp_path, data[:data.index(b"Variables:")]))


@pytest.mark.parametrize("data", [
    b"not a raw file\n",
    b"\x00\x01\x02\x03" * 16,
    binary_plot(REAL_NAMES, REAL_VALUES, flags="packed"),
    binary_plot(REAL_NAMES, REAL_VALUES, flags="real unpadded"),
    binary_plot(REAL_NAMES, REAL_VALUES, count=4),
    binary_plot(REAL_NAMES, REAL_VALUES, count="three"),
    ascii_plot(REAL_NAMES, REAL_VALUES).replace(b"2.500000000000000e-01", b"x.5"),
    ascii_plot(REAL_NAMES, REAL_VALUES).replace(b" 2\t", b" 7\t"),
    ascii_plot(REAL_NAMES, REAL_VALUES) + b"1.0\n",
], ids=["text", "bytes", "flags", "unpadded", "count", "count text", "value", "index", "extra"])
def test_unknown_format_raises(tmp_path, data):
    with pytest.raises(RawError):
        read_raw(write(tmp_path, data))


@pytest.mark.parametrize("writer", [binary_plot, ascii_plot], ids=["binary", "ascii"])
def test_zero_points_raise(tmp_path, writer):
    with pytest.raises(RawError):
        read_raw(write(tmp_path, writer(REAL_NAMES, np.zeros((0, 3)))))


def test_errors_are_value_errors():
    assert issubclass(RawError, ValueError)


# -----------------------------------------------------------------------------
# Files from ngspice
# -----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    # A missing ngspice must fail here rather than skip
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    folder = tmp_path_factory.mktemp("rc")
    shutil.copy(CASES / "rc_raw.cir", folder)
    run = subprocess.run(["ngspice", "-b", "rc_raw.cir"], cwd=folder,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return folder


@pytest.mark.parametrize("form", ["binary", "ascii"])
def test_ngspice_transient(simulated, form):
    vectors = read_raw(simulated / f"rc_tran_{form}.raw")
    assert set(vectors) == {"time", "v(in)", "v(out)"}
    t, v = vectors["time"], vectors["v(out)"]
    assert t.size > 100 and np.all(np.diff(t) > 0)
    assert t[-1] == pytest.approx(5e-9, rel=1e-9, abs=0)

    # 1 kohm and 1 pF after a step at 10.5 ps
    late = t > 100e-12
    expected = 1 - np.exp(-(t[late] - 10.5e-12) / 1e-9)
    assert np.max(np.abs(v[late] - expected)) < 1e-4


@pytest.mark.parametrize("form", ["binary", "ascii"])
def test_ngspice_ac(simulated, form):
    vectors = read_raw(simulated / f"rc_ac_{form}.raw")
    f = vectors["frequency"]
    assert f.dtype == float and f.size == 51
    expected = 1 / (1 + 2j * np.pi * f * 1e-9)
    assert np.allclose(vectors["v(out)"], expected, rtol=1e-9, atol=0)


def test_ngspice_forms_agree(simulated):
    binary = read_raw(simulated / "rc_tran_binary.raw")
    ascii = read_raw(simulated / "rc_tran_ascii.raw")
    for name in binary:
        assert np.allclose(binary[name], ascii[name], rtol=1e-14, atol=0)
