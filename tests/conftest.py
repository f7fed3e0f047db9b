"""Source decks and script runs for the measurement tests."""

import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# The tests import measure directly, whatever folder pytest starts in
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

VDD = 1.8
EDGE = 1e-9
# One thread for numpy's BLAS in every script run, to share the cores
ENVIRONMENT = {**os.environ, "OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1", "MKL_NUM_THREADS": "1"}
FIGURE = re.compile(r"^(\w+) = (-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)$")


class Wave:
    """Piecewise-linear waveform built in time order."""

    def __init__(self, value=0.0):
        self.points = [(0.0, float(value))]

    @property
    def value(self):
        return self.points[-1][1]

    def to(self, at, value):
        if at <= self.points[-1][0]:
            raise ValueError(f"point at {at} is not after {self.points[-1][0]}")
        self.points.append((float(at), float(value)))

    def hold(self, at):
        if at > self.points[-1][0]:
            self.to(at, self.value)

    def step(self, at, value, edge=EDGE):
        # Centred edge, so a logic wave crosses half its swing exactly at `at`
        self.hold(at - edge / 2)
        self.to(at + edge / 2, value)

    def pwl(self):
        pairs = [f"{time:.15g} {value:.15g}" for time, value in self.points]
        lines = [" ".join(pairs[index:index + 4]) for index in range(0, len(pairs), 4)]
        return "\n+ ".join(lines)


@dataclass
class Result:
    returncode: int
    stdout: str
    stderr: str

    @property
    def figures(self):
        values = {}
        for line in self.stdout.splitlines():
            match = FIGURE.match(line)
            if match:
                values[match.group(1)] = float(match.group(2))
        return values


class Spice:
    """Writes a deck of PWL sources, runs ngspice on it and returns the raw file."""

    Wave = Wave
    vdd = VDD

    def __init__(self, folder):
        self.folder = folder

    def raw(self, name, stop, waves, step=10e-9):
        executable = shutil.which("ngspice")
        if executable is None:
            pytest.fail("ngspice is not on PATH")

        sources = [f"v{node} {node} 0 pwl(\n+ {wave.pwl()})" for node, wave in waves.items()]
        vectors = " ".join(f"v({node})" for node in waves)
        deck = self.folder / f"{name}.sp"
        deck.write_text("\n".join([
            f"* {name} sources",
            *sources,
            ".control",
            "set num_threads=1",
            f"tran {step:g} {stop:.15g} 0 {step:g}",
            f"write {name}.raw {vectors}",
            ".endc",
            ".end",
            "",
        ]))

        raw = self.folder / f"{name}.raw"
        raw.unlink(missing_ok=True)
        run = subprocess.run([executable, "-b", deck.name], cwd=self.folder, capture_output=True, text=True, timeout=120)
        if run.returncode != 0 or not raw.is_file():
            pytest.fail(f"ngspice failed on {deck}:\n{run.stdout[-2000:]}\n{run.stderr[-2000:]}")
        return raw

    def cut(self, raw, drop):
        """Copy of `raw` without its last `drop` bytes."""
        data = raw.read_bytes()
        copy = raw.with_name(f"{raw.stem}_cut{drop}.raw")
        copy.write_bytes(data[:len(data) - drop])
        return copy


@pytest.fixture
def spice(tmp_path):
    return Spice(tmp_path)


@pytest.fixture
def measure():
    def run(module, *arguments):
        command = [sys.executable, "-m", f"measure.{module}", *map(str, arguments)]
        done = subprocess.run(command, cwd=ROOT, env=ENVIRONMENT, capture_output=True, text=True, timeout=120)
        return Result(done.returncode, done.stdout, done.stderr)
    return run


def assert_failed(result):
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1


@pytest.fixture
def failed():
    return assert_failed
