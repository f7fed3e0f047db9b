"""Wake time from each release of power_down to the first settled transfer of the woken pass."""

import sys

from measure import edges, rawfile
from measure.cli import MeasureError, Parser, figure, run

VECTORS = ["vout", "vout_reference", "transfer", "power_down", "busy", "phi1e", "vref", "vref_reference"]

# phi2 opens a little after transfer falls, so the reference's final value is read this long
# before that edge
FINAL_LEAD = 2e-9


def parser():
    result = Parser(prog="python3 -m measure.wake", description="Time from each power_down release to the first settled transfer.")
    result.add_argument("raw", help="binary raw file of the wake bench")
    result.add_argument("--period", type=float, default=125e-9, help="clock period in s (default 125e-9)")
    result.add_argument("--tolerance-mv", type=float, default=0.5,
                        help="largest distance from the reference readout's final value, in mV (default 0.5)")
    result.add_argument("--releases", default=None,
                        help="comma-separated names of the releases in time order, for the figures of each "
                             "(default release1, release2, ...)")
    return result


def woken_transfers(time, transfer, power_down, busy):
    """Each release of power_down with the transfers of the pass it wakes.

    A transfer belongs to the woken pass if it rises after the release, before the next
    sleep, while busy is high. The sequencer finishes the clocks of a pass that a sleep
    froze before it acts on the sleep, and busy stays low over them. Each transfer is its
    rise and its fall, or None for a transfer still running when the run ends.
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
            if not edges.high_at(time, busy, rise):
                continue
            fall = falls[falls > rise]
            transfers.append((float(rise), float(fall[0]) if len(fall) else None))
        if not transfers:
            raise MeasureError(f"no transfer of a pass follows the release at {edges.ns(release)}")
        woken.append((float(release), transfers))
    return woken


def release_names(option, count):
    if option is None:
        return [f"release{index + 1}" for index in range(count)]
    names = [name.strip() for name in option.split(",")]
    if any(not name.isidentifier() for name in names):
        raise MeasureError(f"--releases needs plain names, not '{option}'")
    if len(set(names)) != len(names):
        raise MeasureError(f"--releases names a release twice: '{option}'")
    if len(names) != count:
        raise MeasureError(f"--releases names {len(names)} releases where the run has {count}")
    return names


def measure(args):
    if args.period <= 0 or args.tolerance_mv <= 0:
        raise MeasureError("the period and the tolerance must be positive")
    time, vectors = rawfile.read(args.raw, VECTORS)
    woken = woken_transfers(time, vectors["transfer"], vectors["power_down"], vectors["busy"])
    names = release_names(args.releases, len(woken))
    sample_falls = edges.falling(time, vectors["phi1e"])

    worst_wake = 0.0
    worst_vref = 0.0
    lines = []
    for name, (release, transfers) in zip(names, woken):
        wake = None
        first_error = None
        for rise, fall in transfers:
            if fall is None:
                raise MeasureError(f"the run ends inside the transfer at {edges.ns(rise)}, before any transfer "
                                   f"after the release at {edges.ns(release)} comes within {args.tolerance_mv} mV")
            if fall - rise < args.period:
                raise MeasureError(f"the transfer at {edges.ns(rise)} is shorter than one period")
            end = rise + args.period
            value = edges.value_at(time, vectors["vout"], end)
            final = edges.value_at(time, vectors["vout_reference"], fall - FINAL_LEAD)
            if first_error is None:
                first_error = value - final
            if abs(value - final) <= 1e-3 * args.tolerance_mv:
                wake = end - release
                break
        if wake is None:
            raise MeasureError(f"no transfer after the release at {edges.ns(release)} comes within "
                               f"{args.tolerance_mv} mV of the reference readout")

        # vref as the first sample of the woken pass freezes it. phi1e falls as transfer
        # rises, a little before or after it.
        rise = transfers[0][0]
        near = sample_falls[(sample_falls > max(release, rise - args.period)) & (sample_falls < rise + 0.5 * args.period)]
        if len(near) == 0:
            raise MeasureError(f"phi1e does not fall as the transfer at {edges.ns(rise)} begins")
        sample = float(near[0])
        vref_error = (edges.value_at(time, vectors["vref"], sample)
                      - edges.value_at(time, vectors["vref_reference"], sample))

        worst_wake = max(worst_wake, wake)
        worst_vref = max(worst_vref, abs(vref_error))
        lines += [figure(f"{name}_ns", 1e9 * wake, 3),
                  figure(f"{name}_error_mv", 1e3 * first_error),
                  figure(f"{name}_vref_error_mv", 1e3 * vref_error)]

    return [figure("wake_ns", 1e9 * worst_wake, 3), figure("vref_error_mv", 1e3 * worst_vref), *lines]


if __name__ == "__main__":
    sys.exit(run("measure.wake", parser(), measure))
