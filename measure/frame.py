"""Correlated pairs of a frame against the pixel swings and the patterns."""

import sys

import numpy as np

from measure import edges, passes, patterns, rawfile
from measure.cli import MeasureError, Parser, figure, run

PIXELS = 16
MEASUREMENTS = 8
LINES = [f"line{pixel}" for pixel in range(PIXELS)]
VECTORS = ["vout", "valid", "phi1e", "busy", "pass", "range_q", *LINES]
GAIN = {True: 1 / 16, False: 1 / 8}


def seed(text):
    try:
        value = int(text, 0)
    except ValueError:
        raise MeasureError(f"seed {text!r} is not a number (write hex as 0x...)") from None
    if not 0 <= value <= patterns.MASK:
        raise MeasureError(f"seed {text} does not fit in 16 bits")
    return value


def parser():
    result = Parser(prog="python3 -m measure.frame", description="Check the correlated pairs of each frame.")
    result.add_argument("raw", help="binary raw file of the frame bench")
    result.add_argument("--seed", type=seed, action="append", default=[],
                        help="seed of each frame, once per frame in frame order (decimal or 0x hex)")
    return result


class Sample:
    """One measurement: vout when valid falls, the lines as phi1e falls before it."""

    def __init__(self, time, vectors, valid_fall, sample_falls, range_level):
        self.vout = edges.value_at(time, vectors["vout"], valid_fall)
        self.high = edges.high_at(time, vectors["range_q"], valid_fall, range_level)
        self.lines = edges.line_levels(time, vectors, LINES, sample_falls, valid_fall)


def measure(args):
    time, vectors = rawfile.read(args.raw, VECTORS)

    valid_falls = edges.falling(time, vectors["valid"])
    sample_falls = edges.falling(time, vectors["phi1e"])
    if len(valid_falls) == 0:
        raise MeasureError("valid never falls")
    if len(sample_falls) == 0:
        raise MeasureError("phi1e never falls")

    # range_q can stay low through a whole run, so it is read at valid's threshold
    range_level = edges.threshold(vectors["valid"])

    frames = passes.frames(passes.split(time, vectors["busy"], vectors["pass"], valid_falls, "valid fall"))
    if len(args.seed) != len(frames):
        raise MeasureError(f"{len(frames)} frames in the run, {len(args.seed)} given with --seed")

    rows = ["frame range  k  select  expected_mv  measured_mv  error_mv"]
    worst = 0.0
    for number, ((reset, signal), frame_seed) in enumerate(zip(frames, args.seed)):
        for item in (reset, signal):
            if len(item.instants) != MEASUREMENTS:
                name = "reset" if item.number == passes.RESET else "signal"
                raise MeasureError(f"frame {number} has {len(item.instants)} measurements in its {name} pass, not {MEASUREMENTS}")

        reset_samples = [Sample(time, vectors, instant, sample_falls, range_level) for instant in reset.instants]
        signal_samples = [Sample(time, vectors, instant, sample_falls, range_level) for instant in signal.instants]
        ranges = {sample.high for sample in reset_samples + signal_samples}
        if len(ranges) != 1:
            raise MeasureError(f"range_q changes inside frame {number}")
        high = ranges.pop()

        for k, word in enumerate(patterns.rows(frame_seed, MEASUREMENTS)):
            swing = reset_samples[k].lines - signal_samples[k].lines
            expected = GAIN[high] * sum(swing[pixel] for pixel in patterns.selected(word))
            measured = reset_samples[k].vout - signal_samples[k].vout
            error = measured - expected
            worst = max(worst, abs(error))
            rows.append(f"{number:5d} {'high' if high else 'low':>5s} {k:2d}  0x{word:04x}  "
                        f"{1e3 * expected:11.4f}  {1e3 * measured:11.4f}  {1e3 * error:8.4f}")

    rows.append(figure("error_mv", 1e3 * worst))
    rows.append(f"pairs = {MEASUREMENTS * len(frames)}")
    return rows


if __name__ == "__main__":
    sys.exit(run("measure.frame", parser(), measure))
