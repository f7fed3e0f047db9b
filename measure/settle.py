"""Settling error at the end of each transfer phase."""

import sys

from measure import edges, rawfile
from measure.cli import MeasureError, Parser, figure, run

VECTORS = ["vout", "transfer", "phi2"]
MINIMUM_HOLD = 1e-6
FINAL_LEAD = 2e-9


def parser():
    result = Parser(prog="python3 -m measure.settle", description="Compare vout at the end of each transfer with its final value.")
    result.add_argument("raw", help="binary raw file of the settle bench")
    result.add_argument("--period", type=float, default=125e-9, help="clock period in s (default 125e-9)")
    return result


def measure(args):
    if args.period <= 0:
        raise MeasureError("the period must be positive")
    time, vectors = rawfile.read(args.raw, VECTORS)

    transfers = edges.rising(time, vectors["transfer"])
    openings = edges.falling(time, vectors["phi2"])
    if len(transfers) == 0:
        raise MeasureError("transfer never rises")

    worst = 0.0
    for start in transfers:
        later = openings[openings > start]
        if len(later) == 0:
            raise MeasureError(f"phi2 never falls after the transfer at {edges.ns(start)}")
        opening = float(later[0])
        again = transfers[(transfers > start) & (transfers < opening)]
        if len(again):
            raise MeasureError(f"transfer rises again at {edges.ns(again[0])} before phi2 falls")
        if opening - start < MINIMUM_HOLD:
            raise MeasureError(f"phi2 falls {edges.ns(opening - start)} after the transfer at {edges.ns(start)}, "
                               f"under {MINIMUM_HOLD * 1e9:.0f} ns")

        end = start + args.period
        if not edges.high_at(time, vectors["phi2"], end):
            raise MeasureError(f"phi2 is open at the end of the transfer at {edges.ns(start)}")

        # The switch starts to turn off before phi2 crosses its threshold, so
        # the final value is taken a little ahead of the crossing
        final = edges.value_at(time, vectors["vout"], opening - FINAL_LEAD)
        settled = edges.value_at(time, vectors["vout"], end)
        worst = max(worst, abs(settled - final))

    return [figure("error_mv", 1e3 * worst)]


if __name__ == "__main__":
    sys.exit(run("measure.settle", parser(), measure))
