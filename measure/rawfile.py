"""Strict reader of ngspice binary raw files."""

import logging
import re
from pathlib import Path

import numpy as np
from spicelib import RawRead

from measure.cli import MeasureError

logging.getLogger("spicelib").setLevel(logging.CRITICAL)

HEADER_END = re.compile(rb"^(Binary|Values):\r?\n", re.MULTILINE)
VOLTAGE = re.compile(r"^v\((.+)\)$")


def vector_name(name):
    name = name.strip().lower()
    match = VOLTAGE.match(name)
    return match.group(1) if match else name


def header_field(header, field):
    match = re.search(rf"^{re.escape(field)}:\s*(.*?)\s*$", header, re.MULTILINE)
    if not match:
        raise MeasureError(f"raw header has no '{field}' line")
    return match.group(1)


def check_size(path, data):
    """Compare the data section with the point count that the header gives."""
    end = HEADER_END.search(data)
    if not end:
        raise MeasureError(f"{path} has no data section")
    if end.group(1) != b"Binary":
        raise MeasureError(f"{path} is not a binary raw file")
    header = data[:end.start()].decode("latin-1")

    flags = header_field(header, "Flags").lower().split()
    if "complex" in flags:
        raise MeasureError(f"{path} holds complex data, not a transient")
    try:
        variables = int(header_field(header, "No. Variables"))
        points = int(header_field(header, "No. Points"))
    except ValueError:
        raise MeasureError(f"{path} has an unreadable point or variable count") from None
    if variables < 2 or points < 2:
        raise MeasureError(f"{path} holds {points} points of {variables} variables")

    # ngspice writes every value of a real plot as a double
    record = 8 * variables
    size = len(data) - end.end()
    held = size // record
    if held < points:
        raise MeasureError(f"{path} is truncated: {held} whole points of {points}")
    if size != points * record:
        raise MeasureError(f"{path} has {size - points * record} bytes after its last point")
    return points


def read(path, names):
    """Return time and the named vectors, each a float array.

    Names are lower case without v( ). Every name asked for must be present.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no raw file at {path}")
    points = check_size(path, path.read_bytes())

    try:
        raw = RawRead(path, traces_to_read="*", dialect="ngspice", verbose=False)
    except Exception as error:
        raise MeasureError(f"{path} cannot be read: {error}") from None
    if len(raw.plots) != 1:
        raise MeasureError(f"{path} holds {len(raw.plots)} plots, not one")

    traces = {}
    for trace in raw.get_trace_names():
        name = vector_name(trace)
        if name in traces:
            raise MeasureError(f"{path} holds two vectors named {name}")
        traces[name] = trace
    if "time" not in traces or traces["time"] != raw.get_trace_names()[0]:
        raise MeasureError(f"{path} is not a transient: no time axis")
    missing = [name for name in names if name not in traces]
    if missing:
        raise MeasureError(f"{path} lacks vector{'s' if len(missing) > 1 else ''} {', '.join(missing)}")

    time = np.asarray(raw.get_wave(traces["time"]), dtype=float)
    vectors = {name: np.asarray(raw.get_wave(traces[name]), dtype=float) for name in names}
    for name, values in [("time", time), *vectors.items()]:
        if len(values) != points:
            raise MeasureError(f"{path}: {name} has {len(values)} points of {points}")
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"{path}: {name} has a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return time, vectors
