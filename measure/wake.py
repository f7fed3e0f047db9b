"""Wake time from each release of power_down to the first settled transfer."""

import sys

from measure import edges, passes, rawfile
from measure.cli import MeasureError, Parser, figure, run

VECTORS = ["vout", "transfer", "pass", "busy", "power_down"]


def parser():
    result = Parser(prog="python3 -m measure.wake", description="Time from each power_down release to the first settled transfer.")
    result.add_argument("raw", help="binary raw file of the wake bench")
    result.add_argument("--period", type=float, default=125e-9, help="clock period in s (default 125e-9)")
    result.add_argument("--tolerance-mv", type=float, default=0.5,
                        help="largest distance from the reference pass, in mV (default 0.5)")
    return result


def measure(args):
    if args.period <= 0 or args.tolerance_mv <= 0:
        raise MeasureError("the period and the tolerance must be positive")
    time, vectors = rawfile.read(args.raw, VECTORS)

    transfers = edges.rising(time, vectors["transfer"])
    releases = list(edges.falling(time, vectors["power_down"]))
    if len(transfers) == 0:
        raise MeasureError("transfer never rises")
    if not releases:
        raise MeasureError("power_down is never released")

    frames = passes.frames(passes.split(time, vectors["busy"], vectors["pass"], transfers, "transfer rise"))
    partner = {}
    for reset, signal in frames:
        partner[id(reset)] = signal
        partner[id(signal)] = reset
    ordered = [item for frame in frames for item in frame]

    woken = []
    for index, release in enumerate(releases):
        following = [item for item in ordered if item.start > release]
        if not following:
            raise MeasureError(f"no pass starts after the release at {edges.ns(release)}")
        if index + 1 < len(releases) and following[0].start > releases[index + 1]:
            raise MeasureError(f"power_down is released again before a pass follows the release at {edges.ns(release)}")
        woken.append(following[0])

    worst = 0.0
    for release, item in zip(releases, woken):
        reference = partner[id(item)]
        if any(reference is other for other in woken):
            raise MeasureError(f"both passes of the frame woken at {edges.ns(release)} follow a release")
        if len(item.instants) != len(reference.instants):
            raise MeasureError(f"the pass woken at {edges.ns(release)} has {len(item.instants)} transfers "
                               f"and its reference pass {len(reference.instants)}")

        wake = None
        for start, reference_start in zip(item.instants, reference.instants):
            end = start + args.period
            value = edges.value_at(time, vectors["vout"], end)
            target = edges.value_at(time, vectors["vout"], reference_start + args.period)
            if abs(value - target) <= 1e-3 * args.tolerance_mv:
                wake = end - release
                break
        if wake is None:
            raise MeasureError(f"no transfer of the pass woken at {edges.ns(release)} comes within "
                               f"{args.tolerance_mv} mV of its reference")
        worst = max(worst, wake)

    return [figure("wake_ns", 1e9 * worst, 3)]


if __name__ == "__main__":
    sys.exit(run("measure.wake", parser(), measure))
