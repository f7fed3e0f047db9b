"""Tests of the raw reader and the edge finder."""

import shutil
import struct
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import edges, rawfile
from measure.cli import MeasureError

DECK = Path(__file__).parent / "cases" / "measure_ramp.sp"


@pytest.fixture
def ramp(tmp_path):
    executable = shutil.which("ngspice")
    if executable is None:
        pytest.fail("ngspice is not on PATH")
    subprocess.run([executable, "-b", str(DECK)], cwd=tmp_path, capture_output=True, timeout=60)
    for name in ("ramp.raw", "ramp_ascii.raw"):
        if not (tmp_path / name).is_file():
            pytest.fail(f"ngspice wrote no {name}")
    return tmp_path / "ramp.raw"


def data_start(raw):
    data = raw.read_bytes()
    return data, data.index(b"Binary:\n") + len(b"Binary:\n")


def test_names_and_values(ramp):
    time, vectors = rawfile.read(ramp, ["triangle", "step_node"])
    assert set(vectors) == {"triangle", "step_node"}
    assert time[0] == 0.0 and time[-1] == pytest.approx(2e-6)
    assert edges.value_at(time, vectors["triangle"], 0.25e-6) == pytest.approx(0.3, abs=1e-9)
    assert edges.value_at(time, vectors["triangle"], 1.5e-6) == pytest.approx(0.7, abs=1e-9)


def test_crossings_of_the_triangle(ramp):
    time, vectors = rawfile.read(ramp, ["triangle"])
    assert edges.rising(time, vectors["triangle"]) == pytest.approx([0.5e-6], abs=1e-15)
    assert edges.falling(time, vectors["triangle"]) == pytest.approx([1.6e-6], abs=1e-15)


def test_missing_vector(ramp):
    with pytest.raises(MeasureError, match="lacks vector vout"):
        rawfile.read(ramp, ["triangle", "vout"])


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no raw file"):
        rawfile.read(tmp_path / "absent.raw", ["triangle"])


def test_ascii_is_refused(ramp):
    with pytest.raises(MeasureError, match="not a binary"):
        rawfile.read(ramp.with_name("ramp_ascii.raw"), ["triangle"])


@pytest.mark.parametrize("drop", [1, 8, 24, 1000])
def test_truncated(ramp, drop):
    data = ramp.read_bytes()
    ramp.write_bytes(data[:-drop])
    with pytest.raises(MeasureError, match="truncated"):
        rawfile.read(ramp, ["triangle"])


def test_header_promising_more_points(ramp):
    data = ramp.read_bytes()
    points = int(rawfile.header_field(data.decode("latin-1"), "No. Points"))
    ramp.write_bytes(data.replace(f"No. Points: {points}".encode(), f"No. Points: {points + 1}".encode(), 1))
    with pytest.raises(MeasureError, match="truncated"):
        rawfile.read(ramp, ["triangle"])


def test_trailing_bytes(ramp):
    ramp.write_bytes(ramp.read_bytes() + bytes(8))
    with pytest.raises(MeasureError, match="after its last point"):
        rawfile.read(ramp, ["triangle"])


def test_garbage(ramp):
    ramp.write_bytes(bytes(range(256)) * 8)
    with pytest.raises(MeasureError):
        rawfile.read(ramp, ["triangle"])


def test_value_that_is_not_finite(ramp):
    data, start = data_start(ramp)
    # Second variable (triangle) of the fourth point
    offset = start + 3 * 3 * 8 + 8
    ramp.write_bytes(data[:offset] + struct.pack("<d", float("nan")) + data[offset + 8:])
    with pytest.raises(MeasureError, match="not finite"):
        rawfile.read(ramp, ["triangle"])


def test_time_running_backwards(ramp):
    data, start = data_start(ramp)
    offset = start + 5 * 3 * 8
    ramp.write_bytes(data[:offset] + struct.pack("<d", -1.0) + data[offset + 8:])
    with pytest.raises(MeasureError, match="backwards"):
        rawfile.read(ramp, ["triangle"])


def test_crossing_on_a_sample():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 0.9, 1.8, 0.9, 0.0])
    assert list(edges.rising(time, values)) == [1.0]
    assert list(edges.falling(time, values)) == [3.0]


def test_interpolated_crossings():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 0.4, 1.2, 0.2])
    assert edges.crossings(time, values, 0.6, True) == pytest.approx([1.25])
    assert edges.crossings(time, values, 0.6, False) == pytest.approx([2.6])


def test_value_outside_the_run():
    time = np.array([0.0, 1.0])
    with pytest.raises(MeasureError, match="outside the run"):
        edges.value_at(time, np.array([0.0, 1.0]), 1.5)


def test_last_before():
    instants = np.array([1.0, 2.0, 3.0])
    assert edges.last_before(instants, 2.5) == 2.0
    assert edges.last_before(instants, 2.0) == 1.0
    assert edges.last_before(instants, 1.0) is None


def test_flat_vector_has_no_edges():
    time = np.linspace(0.0, 1e-6, 11)
    noise = np.array([0.0, 1e-10, -1e-10, 2e-10, 0.0, -2e-10, 1e-10, 0.0, -1e-10, 1e-10, 0.0])
    with pytest.raises(MeasureError):
        edges.rising(time, noise)
    with pytest.raises(MeasureError):
        edges.falling(time, noise)


def test_lines_read_before_the_sampling_edge():
    # the line steps by 12 mV as phi1e falls at 100 ns; the level before the step is the pixel's
    time = np.array([0.0, 97e-9, 99.5e-9, 100e-9, 101e-9, 200e-9])
    line = np.array([0.9, 0.9, 0.9, 0.912, 0.912, 0.912])
    levels = edges.line_levels(time, {"line0": line}, ["line0"], np.array([100e-9]), 150e-9)
    assert levels[0] == pytest.approx(0.9, abs=1e-6)
    with pytest.raises(MeasureError):
        edges.line_levels(time, {"line0": line}, ["line0"], np.array([160e-9]), 150e-9)
