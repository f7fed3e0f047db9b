"""Integral nonlinearity of the summed transfer, all pixels selected."""

import sys

import numpy as np

from measure import edges, rawfile
from measure.cli import MeasureError, Parser, figure, run

LINES = [f"line{pixel}" for pixel in range(16)]
VECTORS = ["vout", "valid", "phi1e", *LINES]
GAIN = {0: 1 / 8, 1: 1 / 16}
MINIMUM_LEVELS = 16


def range_level(text):
    """0 or 1, also as the 0.0 or 1.0 that a swept parameter prints."""
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"--range takes 0 or 1, not {text!r}") from None
    if value not in (0.0, 1.0):
        raise MeasureError(f"--range takes 0 or 1, not {text!r}")
    return int(value)


def parser():
    result = Parser(prog="python3 -m measure.inl", description="Fit a best line to the held outputs and report INL.")
    result.add_argument("raw", help="binary raw file of the inl bench")
    result.add_argument("--range", type=range_level, required=True, dest="range_high",
                        help="1 for the high range (Cs/Cf = 1/16), 0 for the low range (1/8)")
    return result


def measure(args):
    time, vectors = rawfile.read(args.raw, VECTORS)

    valid_falls = edges.falling(time, vectors["valid"])
    sample_falls = edges.falling(time, vectors["phi1e"])
    levels = len(valid_falls) - 1
    if levels < MINIMUM_LEVELS:
        raise MeasureError(f"{levels} levels after the reference, at least {MINIMUM_LEVELS} needed")

    outputs = []
    sums = []
    for instant in valid_falls:
        outputs.append(edges.value_at(time, vectors["vout"], instant))
        sums.append(edges.line_levels(time, vectors, LINES, sample_falls, instant).sum())

    # Measurement 0 is the reference, taken with the pixels just reset
    x = sums[0] - np.array(sums[1:])
    y = outputs[0] - np.array(outputs[1:])
    if np.ptp(x) <= 0:
        raise MeasureError("the summed line swing never changes, so no line can be fitted")

    design = np.column_stack([x, np.ones_like(x)])
    (gain, offset), *_ = np.linalg.lstsq(design, y, rcond=None)
    inl = np.max(np.abs(y - (gain * x + offset)))
    expected = GAIN[args.range_high]

    return [
        figure("inl_mv", 1e3 * inl),
        figure("gain", gain, 6),
        figure("gain_error_pct", 100 * (gain / expected - 1), 4),
        f"levels = {levels}",
    ]


if __name__ == "__main__":
    sys.exit(run("measure.inl", parser(), measure))
