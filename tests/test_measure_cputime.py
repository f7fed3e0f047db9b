"""Tests of measure.cputime on busy processes of known CPU time in run folders."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
ENVIRONMENT = {**os.environ, "OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1"}

# Each busy process spins on its own CPU clock, so its CPU time is known whatever the load
BUSY = "import time; start = time.process_time()\nwhile time.process_time() - start < {seconds}: pass"


def busy_runs(folder, runs):
    """A shell command that runs one busy process in each (bench, run, seconds) folder at once."""
    parts = []
    for bench, run, seconds in runs:
        place = folder / "signoff" / "demo" / "spec" / bench / run
        place.mkdir(parents=True)
        parts.append(f"(cd {place} && {sys.executable} -c '{BUSY.format(seconds=seconds)}') &")
    return " ".join(parts) + " wait"


def record(folder, command):
    arguments = [sys.executable, "-m", "measure.cputime", "--out", str(folder / "cpu.csv"),
                 "--signoff", str(folder / "signoff"), "--interval", "0.05", "--", *command]
    return subprocess.run(arguments, cwd=ROOT, env=ENVIRONMENT, capture_output=True, text=True, timeout=120)


def bench_rows(text):
    rows = {}
    for line in text.splitlines():
        words = line.split("  ")
        if len(words) == 5 and words[0] == "demo":
            rows[words[1]] = (int(words[2]), float(words[3]), float(words[4]))
    return rows


def figures(text):
    return {name: float(value) for name, _, value in
            (line.partition(" = ") for line in text.splitlines() if " = " in line)}


@pytest.mark.parametrize("seconds", [(1.0, 2.0), (2.0, 1.0)], ids=["longer_second", "longer_first"])
def test_runs_and_estimate(tmp_path, seconds):
    short, long = seconds
    command = ["sh", "-c", busy_runs(tmp_path, [("gain", "tt_sample_1", short), ("gain", "tt_sample_2", long),
                                                ("frame", "tt", 0.5)])]
    done = record(tmp_path, command)
    assert done.returncode == 0, done.stderr

    rows = bench_rows(done.stdout)
    assert rows["gain"][0] == 2
    assert rows["gain"][1] == pytest.approx(3.0, abs=0.4)
    assert rows["gain"][2] == pytest.approx(2.0, abs=0.3)
    assert rows["frame"][0] == 1
    assert rows["frame"][1] == pytest.approx(0.5, abs=0.3)

    # the total is every child's CPU time, the busy runs and the shells and Pythons around them
    values = figures(done.stdout)
    assert values["cpu_minutes"] * 60 == pytest.approx(3.5, abs=0.6)
    # wall time grows with the load of the machine, but never falls below the longest run
    assert 1.9 < values["wall_minutes"] * 60 < 60
    assert values["longest_run_minutes"] * 60 == pytest.approx(2.0, abs=0.3)
    assert values["two_core_estimate_minutes"] * 60 == pytest.approx(3.5 / 2 + 2.0, abs=0.6)
    assert (tmp_path / "cpu.txt").read_text().splitlines() == done.stdout.splitlines()


def test_outside_runs_are_apart(tmp_path):
    command = [sys.executable, "-c", BUSY.format(seconds=0.6)]
    done = record(tmp_path, command)
    assert done.returncode == 0, done.stderr
    assert bench_rows(done.stdout) == {}
    assert figures(done.stdout)["longest_run_minutes"] == 0


def test_exit_status_passes_through(tmp_path):
    done = record(tmp_path, ["sh", "-c", "exit 3"])
    assert done.returncode == 3


def test_missing_command_fails(tmp_path, failed):
    failed(record(tmp_path, ["no-such-command-here"]))


def test_bad_interval_fails(tmp_path, failed):
    arguments = [sys.executable, "-m", "measure.cputime", "--out", str(tmp_path / "cpu.csv"),
                 "--interval", "0", "--", "true"]
    failed(subprocess.run(arguments, cwd=ROOT, env=ENVIRONMENT, capture_output=True, text=True))


@pytest.mark.parametrize("places, expected", [
    (["/x/signoff/lucentblock/spec/model/tt/transfer_high"], ("lucentblock", "model", "tt")),
    (["/x/signoff/lucentblock/spec/gain/ff_hot_sample_7"], ("lucentblock", "gain", "ff_hot_sample_7")),
    (["/x/signoff/ota/cells/ota"], ("ota", "cells", "ota")),
    (["/work", "/x/signoff/lucentblock/spec/flow/tt/run.sh"], ("lucentblock", "flow", "tt")),
    (["/work", "/elsewhere/run.sp"], ("outside sign-off", "", "")),
], ids=["model_block_deck", "mismatch_sample", "extraction", "by_argument", "outside"])
def test_classify(places, expected):
    from measure.cputime import classify
    assert classify(places, Path("/x/signoff")) == expected


def fake_proc(folder, stat):
    """A /proc with one entry, this process's, whose stat file holds `stat`."""
    entry = folder / "proc" / str(os.getpid())
    entry.mkdir(parents=True)
    (entry / "stat").write_text(stat)
    (entry / "cmdline").write_bytes(b"python3\0")
    (entry / "cwd").symlink_to(folder)
    return folder / "proc"


def test_unreadable_proc_fails(tmp_path):
    from measure.cli import MeasureError
    from measure.cputime import record
    (tmp_path / "proc").mkdir()
    with pytest.raises(MeasureError, match="does not list"):
        record(["true"], tmp_path / "signoff", 0.05, proc=tmp_path / "proc")


def test_garbled_stat_fails_after_the_command(tmp_path):
    from measure.cli import MeasureError
    from measure.cputime import record
    proc = fake_proc(tmp_path, f"{os.getpid()} (python3) S " + " ".join(["0"] * 50))

    # the command adds a process whose stat line is cut short, then finishes its own work
    other = proc / "999999"
    marker = tmp_path / "done"
    command = (f"mkdir {other} && echo '999999 (ngspice) R 1' > {other}/stat && : > {other}/cmdline "
               f"&& ln -s {tmp_path} {other}/cwd && sleep 0.3 && touch {marker}")
    with pytest.raises(MeasureError, match="cannot read"):
        record(["sh", "-c", command], tmp_path / "signoff", 0.05, proc=proc)
    assert marker.is_file()
