"""Passes and frames found from busy and pass."""

from dataclasses import dataclass, field

from measure import edges
from measure.cli import MeasureError

RESET, SIGNAL = 0, 1


@dataclass
class Pass:
    number: int
    start: float
    end: float
    instants: list = field(default_factory=list)


def busy_intervals(time, busy):
    level = edges.threshold(busy)
    starts = list(edges.rising(time, busy, level))
    ends = list(edges.falling(time, busy, level))

    # busy may already be high when the run starts or still high when it ends
    if busy[0] >= level:
        starts.insert(0, float(time[0]))
    if busy[-1] >= level:
        ends.append(float(time[-1]))
    return list(zip(starts, ends))


def split(time, busy, pass_level, instants, what):
    """Group measurement instants into passes, one a busy interval, in time order.

    Every instant must fall inside a busy interval, and pass must hold one level
    at every instant of an interval.
    """
    passes = [Pass(-1, start, end) for start, end in busy_intervals(time, busy)]
    for instant in instants:
        owner = next((item for item in passes if item.start <= instant <= item.end), None)
        if owner is None:
            raise MeasureError(f"{what} at {edges.ns(instant)} lies outside busy")
        owner.instants.append(float(instant))

    # pass can stay low through a whole run, so it is read at busy's threshold
    level = edges.threshold(busy)
    for item in passes:
        probes = item.instants or [0.5 * (item.start + item.end)]
        numbers = {int(edges.high_at(time, pass_level, probe, level)) for probe in probes}
        if len(numbers) != 1:
            raise MeasureError(f"pass changes inside the busy interval at {edges.ns(item.start)}")
        item.number = numbers.pop()
    return passes


def frames(passes):
    """Pair the passes into frames, each a reset pass followed by a signal pass."""
    if not passes:
        raise MeasureError("busy never rises")
    pairs = []
    for index in range(0, len(passes), 2):
        reset = passes[index]
        if reset.number != RESET:
            raise MeasureError(f"the pass at {edges.ns(reset.start)} is a signal pass with no reset pass before it")
        if index + 1 == len(passes):
            raise MeasureError(f"the reset pass at {edges.ns(reset.start)} has no signal pass after it")
        signal = passes[index + 1]
        if signal.number != SIGNAL:
            raise MeasureError(f"the reset pass at {edges.ns(reset.start)} is followed by another reset pass")
        pairs.append((reset, signal))
    return pairs
