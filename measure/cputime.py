"""CPU time of every run under build/signoff, sampled from /proc while a command runs."""

import csv
import os
import subprocess
import sys
import time
from pathlib import Path

from measure.cli import MeasureError, Parser

TICK = os.sysconf("SC_CLK_TCK")


def process_times(proc):
    """{(pid, start tick): (cpu seconds, cwd, command name)} of every process that can be read."""
    seen = {}
    for entry in proc.iterdir():
        if not entry.name.isdigit():
            continue
        try:
            stat = (entry / "stat").read_text()
            cwd = os.readlink(entry / "cwd")
            arguments = (entry / "cmdline").read_bytes().split(b"\0")
        except OSError:
            continue

        # the command name is in parentheses and may hold spaces
        try:
            name = stat[stat.index("(") + 1:stat.rindex(")")]
            fields = stat[stat.rindex(")") + 2:].split()
            user, system, start = int(fields[11]), int(fields[12]), int(fields[19])
        except (ValueError, IndexError):
            raise MeasureError(f"cannot read {entry / 'stat'}: {stat[:80]!r}")
        paths = [os.fsdecode(argument) for argument in arguments if argument.startswith(b"/")]
        seen[(int(entry.name), start)] = ((user + system) / TICK, [cwd, *paths], name)
    return seen


def classify(places, signoff):
    """(configuration, bench, run) of a process that works in the first of `places` under sign-off.

    The places are the process's folder and then the absolute paths among its arguments, for
    tools that work elsewhere on a run's files. A run is the folder right below its bench, so
    the model bench's block decks count to its corner. Work outside a bench's folder
    (extraction, DRC, LVS) is named by its folder.
    """
    for place in places:
        try:
            parts = Path(place).relative_to(signoff).parts
        except ValueError:
            continue
        if parts:
            break
    else:
        return ("outside sign-off", "", "")
    if "spec" in parts:
        index = parts.index("spec")
        prefix = "/".join(parts[1:index])
        bench = parts[index + 1] if len(parts) > index + 1 else ""
        run = parts[index + 2] if len(parts) > index + 2 else ""
        return (parts[0], f"{prefix}/{bench}" if prefix else bench, run)
    return (parts[0], parts[1] if len(parts) > 1 else "", "/".join(parts[2:3]))


def record(command, signoff, interval, proc=Path("/proc")):
    """Run `command`; return its exit status, its wall and CPU seconds, and the processes seen."""
    # A /proc that does not show this process would give a table of zeros
    if not any(pid == os.getpid() for pid, _ in process_times(proc)):
        raise MeasureError(f"{proc} does not list this process")

    processes = {}
    start = time.monotonic()
    child = subprocess.Popen(command)
    try:
        while child.poll() is None:
            for key, value in process_times(proc).items():
                if key[0] != os.getpid():
                    processes[key] = value
            time.sleep(interval)
    except Exception:
        # the command is never left running behind a failed sample
        child.wait()
        raise
    wall = time.monotonic() - start
    usage = os.times()
    total = usage.children_user + usage.children_system
    rows = [(classify(places, signoff), name, seconds) for (pid, _), (seconds, places, name) in processes.items()
            if pid != child.pid]
    return child.returncode, wall, total, rows


def runs(rows):
    """{(configuration, bench, run): cpu seconds} of the rows inside sign-off."""
    totals = {}
    for key, _, seconds in rows:
        if key[0] != "outside sign-off":
            totals[key] = totals.get(key, 0.0) + seconds
    return totals


def summary(rows, wall, total):
    """Table of CPU minutes a bench, with the longest run and the 2-core estimate."""
    benches = {}
    for (configuration, bench, run), seconds in runs(rows).items():
        entry = benches.setdefault((configuration, bench), [0, 0.0, 0.0])
        entry[0] += 1
        entry[1] += seconds
        entry[2] = max(entry[2], seconds)
    outside = sum(seconds for key, _, seconds in rows if key[0] == "outside sign-off")

    lines = ["configuration  bench  runs  cpu_seconds  longest_run_seconds"]
    for (configuration, bench), (count, seconds, longest) in sorted(benches.items(), key=lambda item: -item[1][1]):
        lines.append(f"{configuration}  {bench}  {count}  {seconds:.1f}  {longest:.1f}")
    longest = max((entry[2] for entry in benches.values()), default=0.0)
    lines.append(f"outside sign-off (tests, builds)  {outside:.1f} cpu seconds")
    lines.append(f"wall_minutes = {wall / 60:.3f}")
    lines.append(f"cpu_minutes = {total / 60:.3f}")
    lines.append(f"longest_run_minutes = {longest / 60:.3f}")
    lines.append(f"two_core_estimate_minutes = {(total / 2 + longest) / 60:.3f}")
    return lines


def parser():
    parser = Parser(prog="measure.cputime", description=__doc__)
    parser.add_argument("--out", required=True, help="CSV of every process seen, and the summary beside it")
    parser.add_argument("--signoff", default="build/signoff", help="folder of sign-off's runs")
    parser.add_argument("--interval", type=float, default=0.5, help="seconds between samples of /proc")
    parser.add_argument("command", nargs="+", help="command to run, after --")
    return parser


def main(argv=None):
    try:
        args = parser().parse_args(argv)
        if args.interval <= 0:
            raise MeasureError("--interval must be positive")
        try:
            status, wall, total, rows = record(args.command, Path(args.signoff).resolve(), args.interval)
        except OSError as error:
            raise MeasureError(f"cannot run {args.command[0]}: {error}")
    except MeasureError as error:
        print(f"measure.cputime: {error}", file=sys.stderr)
        return 2

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    with out.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["configuration", "bench", "run", "process", "cpu_seconds"])
        for (configuration, bench, run), name, seconds in sorted(rows):
            writer.writerow([configuration, bench, run, name, f"{seconds:.2f}"])
    lines = summary(rows, wall, total)
    out.with_suffix(".txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return status


if __name__ == "__main__":
    sys.exit(main())
