"""Slack, violations and power of the routed sequencer, read from the flow's reports."""

import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from measure.cli import MeasureError, Parser, figure, run

NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


def parser():
    result = Parser(prog="python3 -m measure.flow", description="Figures of the routed sequencer from the flow's reports.")
    result.add_argument("--timing", action="append", required=True, metavar="CORNER=LOG",
                        help="log of flow/timing.tcl at one corner; give one for each corner")
    result.add_argument("--route-log", required=True, help="detailed routing log of the flow")
    result.add_argument("--route-drc", required=True, help="violation report of the detailed router")
    result.add_argument("--antennas", required=True, help="log of flow/antennas.tcl")
    result.add_argument("--feol-drc", required=True, help="KLayout report database of the kit's DRC")
    result.add_argument("--active", required=True, help="log of flow/power.tcl over a frame")
    result.add_argument("--sleep", required=True, help="log of flow/power.tcl asleep")
    result.add_argument("--vdd", type=float, default=1.8, help="supply in V (default 1.8)")
    result.add_argument("--clock-mhz", type=float, default=8.0, help="clock frequency in MHz (default 8)")
    return result


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None


def single(pattern, text, what, path):
    """The one number that `pattern` finds in `text`."""
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"{path}: {len(found)} lines of {what}, not one")
    return float(found[0])


def slacks(path):
    """Worst setup and hold slack of one corner's timing log, in ns."""
    text = read(path)
    setup = single(rf"^worst slack max {NUMBER}$", text, "worst setup slack", path)
    hold = single(rf"^worst slack min {NUMBER}$", text, "worst hold slack", path)
    return setup, hold


def route_violations(log_path, report_path):
    """Violations left by the detailed router: its last count in the log, checked against its report."""
    counts = re.findall(rf"Number of violations = {NUMBER}\.?$", read(log_path), re.MULTILINE)
    if not counts:
        raise MeasureError(f"{log_path}: no violation count of the detailed router")
    logged = int(float(counts[-1]))
    reported = sum(1 for line in read(report_path).splitlines() if line.startswith("violation type"))
    return max(logged, reported)


def antenna_violations(path):
    return int(single(rf"^\[INFO ANT-0002\] Found {NUMBER} net violations\.$", read(path), "antenna nets", path))


def drc_items(path):
    """Items of a KLayout report database."""
    try:
        database = ElementTree.fromstring(read(path))
    except ElementTree.ParseError as error:
        raise MeasureError(f"{path}: not a report database ({error})") from None
    items = database.find("items")
    if database.tag != "report-database" or items is None:
        raise MeasureError(f"{path}: no items in the report database")
    return len(items.findall("item"))


def power(path):
    """Total power in W, and the clock net's largest capacitance in pF, from one power log."""
    text = read(path)
    unannotated = single(rf"^unannotated\s+{NUMBER}$", text, "unannotated pins", path)
    if unannotated:
        raise MeasureError(f"{path}: {unannotated:.0f} pins have no activity from the VCD")

    rows = re.findall(rf"^Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+[\d.]+%$", text, re.MULTILINE)
    if len(rows) != 1:
        raise MeasureError(f"{path}: {len(rows)} total rows of power, not one")
    internal, switching, leakage, total = map(float, rows[0])
    if min(internal, switching, leakage, total) < 0 or abs(internal + switching + leakage - total) > 0.01 * total:
        raise MeasureError(f"{path}: the total power is not the sum of its parts")

    match = re.search(rf"^ Total capacitance: {NUMBER}(?:-{NUMBER})?$", text, re.MULTILINE)
    if match is None:
        raise MeasureError(f"{path}: no capacitance of the clock net")
    capacitance = max(float(value) for value in match.groups() if value is not None)
    cells = int(single(rf"^Logic cells: {NUMBER}$", text, "the cell count", path))
    return total, capacitance, cells


def measure(args):
    if args.vdd <= 0 or args.clock_mhz <= 0:
        raise MeasureError("the supply and the clock frequency must be positive")

    lines = []
    setups, holds = [], []
    for entry in args.timing:
        corner, separator, path = entry.partition("=")
        if not separator or not re.fullmatch(r"\w+", corner) or not path:
            raise MeasureError(f"--timing takes CORNER=LOG, not {entry}")
        setup, hold = slacks(path)
        setups.append(setup)
        holds.append(hold)
        lines += [figure(f"setup_slack_{corner}_ns", setup), figure(f"hold_slack_{corner}_ns", hold)]
    lines += [figure("setup_slack_ns", min(setups)), figure("hold_slack_ns", min(holds))]

    route = route_violations(args.route_log, args.route_drc)
    antennas = antenna_violations(args.antennas)
    lines += [f"route_violations = {route}", f"antenna_violations = {antennas}",
              f"violations = {route + antennas}", f"feol_drc = {drc_items(args.feol_drc)}"]

    # The clock pin's net is charged once a period, awake or asleep
    frequency = 1e6 * args.clock_mhz
    active, active_capacitance, cells = power(args.active)
    sleep, sleep_capacitance, _ = power(args.sleep)
    active += 1e-12 * active_capacitance * args.vdd ** 2 * frequency
    sleep += 1e-12 * sleep_capacitance * args.vdd ** 2 * frequency
    lines += [figure("active_mw", 1e3 * active, 5), figure("sleep_ua", 1e6 * sleep / args.vdd),
              f"cells = {cells}"]
    return lines


if __name__ == "__main__":
    sys.exit(run("measure.flow", parser(), measure))
