"""Wake time from each release of power_down to the first settled transfer."""

import sys

from measure import edges, rawfile
from measure.cli import MeasureError, Parser, figure, run

VECTORS = ["vout", "vout_reference", "transfer", "power_down"]

# phi2 opens a little after transfer falls, so the reference's final value is read this long
# before that edge
FINAL_LEAD = 2e-9


def parser():
    result = Parser(prog="python3 -m measure.wake", description="Time from each power_down release to the first settled transfer.")
    result.add_argument("raw", help="binary raw file of the wake bench")
    result.add_argument("--period", type=float, default=125e-9, help="clock period in s (default 125e-9)")
    result.add_argument("--tolerance-mv", type=float, default=0.5,
                        help="largest distance from the reference readout's final value, in mV (default 0.5)")
    return result


def woken_transfers(time, transfer, power_down):
    """Each release of power_down with the transfers that rise after it while awake.

    Each transfer is its rise and its fall, or None for a transfer still running when
    the run ends.
    """
    rises = edges.rising(time, transfer)
    falls = edges.falling(time, transfer)
    releases = edges.falling(time, power_down)
    sleeps = edges.rising(time, power_down)
    if len(rises) == 0:
        raise MeasureError("transfer never rises")
    if len(releases) == 0:
        raise MeasureError("power_down is never released")

    woken = []
    for release in releases:
        later_sleeps = sleeps[sleeps > release]
        awake_until = later_sleeps[0] if len(later_sleeps) else time[-1]
        transfers = []
        for rise in rises[(rises > release) & (rises < awake_until)]:
            fall = falls[falls > rise]
            transfers.append((float(rise), float(fall[0]) if len(fall) else None))
        if not transfers:
            raise MeasureError(f"no transfer follows the release at {edges.ns(release)}")
        woken.append((float(release), transfers))
    return woken


def measure(args):
    if args.period <= 0 or args.tolerance_mv <= 0:
        raise MeasureError("the period and the tolerance must be positive")
    time, vectors = rawfile.read(args.raw, VECTORS)

    worst = 0.0
    for release, transfers in woken_transfers(time, vectors["transfer"], vectors["power_down"]):
        wake = None
        for rise, fall in transfers:
            if fall is None:
                raise MeasureError(f"the run ends inside the transfer at {edges.ns(rise)}, before any transfer "
                                   f"after the release at {edges.ns(release)} comes within {args.tolerance_mv} mV")
            if fall - rise < args.period:
                raise MeasureError(f"the transfer at {edges.ns(rise)} is shorter than one period")
            end = rise + args.period
            value = edges.value_at(time, vectors["vout"], end)
            final = edges.value_at(time, vectors["vout_reference"], fall - FINAL_LEAD)
            if abs(value - final) <= 1e-3 * args.tolerance_mv:
                wake = end - release
                break
        if wake is None:
            raise MeasureError(f"no transfer after the release at {edges.ns(release)} comes within "
                               f"{args.tolerance_mv} mV of the reference readout")
        worst = max(worst, wake)

    return [figure("wake_ns", 1e9 * worst, 3)]


if __name__ == "__main__":
    sys.exit(run("measure.wake", parser(), measure))
