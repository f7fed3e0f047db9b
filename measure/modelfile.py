"""Parameter files of the real-number model: one 'NAME value' line each."""

import math
import re
from pathlib import Path

from measure.cli import MeasureError

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "lucentblock_model.sv"
NAME = re.compile(r"^[A-Z][A-Z0-9_]*$")
INTEGERS = {"NOISE_ON", "NOISE_SEED"}


def declared(model=MODEL):
    """Parameter names that the model declares."""
    text = Path(model).read_text()
    return set(re.findall(r"parameter\s+(?:real|integer)\s+([A-Z][A-Z0-9_]*)", text))


def read(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no model parameter file at {path}")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        words = text.split()
        if len(words) != 2 or not NAME.match(words[0]):
            raise MeasureError(f"{path}:{number}: not a 'NAME value' line: {line!r}")
        try:
            value = float(words[1])
        except ValueError:
            raise MeasureError(f"{path}:{number}: {words[1]!r} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: {words[0]} is not finite")
        if words[0] in values:
            raise MeasureError(f"{path}:{number}: {words[0]} given twice")
        values[words[0]] = value
    return values


def write(path, values, header):
    lines = [f"# {line}" for line in header]
    for name, value in values.items():
        lines.append(f"{name} {int(value)}" if name in INTEGERS else f"{name} {value:.9g}")
    Path(path).write_text("\n".join(lines) + "\n")


def defparams(values, instance, model=MODEL):
    """defparam lines that set the model `instance` of a harness, for its `include."""
    known = declared(model)
    unknown = sorted(set(values) - known)
    if unknown:
        raise MeasureError(f"the model declares no parameter {', '.join(unknown)}")
    lines = ["// written by measure.modelfile from a model parameter file"]
    for name, value in values.items():
        text = str(int(value)) if name in INTEGERS else repr(float(value))
        lines.append(f"defparam {instance}.{name} = {text};")
    return "\n".join(lines) + "\n"
