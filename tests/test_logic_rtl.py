"""Sequencer RTL in Icarus, and its ngspice co-simulation wrapper."""

import bisect
import functools
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import patterns  # noqa: E402

CASES = ROOT / "tests" / "cases"
RTL = sorted((ROOT / "rtl").glob("*.sv"))
PERIOD = 125_000
HALF = PERIOD // 2
SIGNALS = ("clk", "power_down", "start", "bias_en", "pixel_reset", "sample", "transfer", "select",
           "range_q", "valid", "pass", "index", "busy")
SEEDS = (0, 1, 0xACE1, 0x8000, 0xFFFF)


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


def run(command, **options):
    done = subprocess.run(command, capture_output=True, text=True, timeout=120, **options)
    if done.returncode != 0:
        pytest.fail(f"{Path(command[0]).name} exited with {done.returncode}:\n{done.stdout}{done.stderr}")
    return done


class Trace:
    """Pin values printed by the harness at every change, times in ps."""

    def __init__(self, text):
        self.times, self.values, self.marks = [], [], {}
        for line in text.splitlines():
            words = line.split()
            if not words:
                continue
            if words[0] == "mark":
                self.marks[words[1]] = int(words[2])
            elif words[0].isdigit() and len(words) == len(SIGNALS) + 1:
                self.times.append(int(words[0]))
                self.values.append({name: self._number(name, word) for name, word in zip(SIGNALS, words[1:])})
            else:
                pytest.fail(f"harness printed an unexpected line: {line!r}")
        if "end" not in self.marks:
            pytest.fail("the harness stopped before the end of its scenario")
        self.rising = [time for time, before, after in self._steps("clk") if before == 0 and after == 1]

    @staticmethod
    def _number(name, word):
        return None if re.search("[xz]", word) else int(word, 16 if name == "select" else 10)

    def _steps(self, name):
        for index in range(1, len(self.times)):
            before, after = self.values[index - 1][name], self.values[index][name]
            if before != after:
                yield self.times[index], before, after

    def at(self, name, time):
        """Value once everything at this time has settled."""
        return self.values[bisect.bisect_right(self.times, time) - 1][name]

    def before(self, name, time):
        return self.values[bisect.bisect_left(self.times, time) - 1][name]

    def changes(self, name, start=0, stop=None):
        """(time, new value) of every change in (start, stop]."""
        stop = self.times[-1] if stop is None else stop
        return [(time, after) for time, _, after in self._steps(name) if start < time <= stop]

    def rises(self, name, start=0, stop=None):
        return [time for time, value in self.changes(name, start, stop) if value == 1]

    def edges_after(self, time):
        return self.rising[bisect.bisect_right(self.rising, time):]

    def pass_starts(self):
        """Rising edges that start cycle 0 of a pass."""
        return [time for time in self.rises("sample") if self.at("index", time) == 0]


@pytest.fixture(scope="module")
def harness(tmp_path_factory):
    tool("vvp")
    output = tmp_path_factory.mktemp("logic") / "harness.vvp"
    run([tool("iverilog"), "-g2012", "-Wall", "-s", "logic_harness", "-o", str(output), *map(str, RTL),
         str(CASES / "logic_harness.sv")])
    return output


@functools.cache
def simulate(harness, **settings):
    plusargs = [f"+{name}={value}" for name, value in sorted(settings.items())]
    done = run(["vvp", "-n", str(harness), *plusargs])
    if "error" in done.stdout or "ERROR" in done.stderr:
        pytest.fail(done.stdout + done.stderr)
    return Trace(done.stdout)


def check_pass(trace, start, seed, pass_bit):
    """Cycle timing of one pass that starts at the rising edge `start`."""
    edges = trace.edges_after(start - 1)
    rows = patterns.rows(seed, 9)
    assert len(edges) > 24, "the trace ends inside the pass"
    assert trace.before("select", start) == rows[0], "row 0 is not ready before cycle 0"

    for k in range(8):
        sample, transfer, hold, end = edges[3 * k: 3 * k + 4]
        where = f"measurement {k} of pass {pass_bit}"

        assert trace.changes("sample", sample - 1, end - 1) == [(sample, 1), (transfer, 0)], where
        assert trace.changes("transfer", sample, end) == [(transfer, 1), (end, 0)], where
        assert trace.changes("valid", sample - 1, end - 1) == [(hold, 1), (hold + HALF, 0)], where

        assert trace.at("select", sample) == rows[k], where
        assert trace.changes("select", sample - 1, end - 1) == [(hold, rows[k + 1])], where

        assert trace.changes("index", sample, end - 1) == [], where
        assert trace.at("index", sample) == k, where
        assert trace.at("pass", sample) == pass_bit, where
        assert trace.changes("busy", sample, end - 1) == [], where
        assert trace.at("busy", sample) == 1, where


def check_select_moves_with_sample_low(trace):
    # half a clock of margin: a change on the edge where sample falls races phi1e
    for time, _ in trace.changes("select"):
        assert trace.at("sample", time) == 0, f"select changed at {time} ps while sample was high"
        assert trace.at("sample", time - HALF) != 1, f"select changed at {time} ps, as sample fell"


def check_known(trace):
    reset_done = trace.rising[6]
    for time, values in zip(trace.times, trace.values):
        if time >= reset_done:
            assert None not in values.values(), f"unknown output at {time} ps"


# (a) select rows against the bit-serial reference

@pytest.mark.parametrize("seed", SEEDS)
def test_rows_follow_reference(harness, seed):
    trace = simulate(harness, scenario="frame", seed=seed)
    starts = trace.pass_starts()
    assert len(starts) == 2
    rows = patterns.rows(seed, 8)
    for start in starts:
        edges = trace.edges_after(start - 1)
        assert [trace.at("select", edges[3 * k]) for k in range(8)] == rows


# (b) cycle timing of both passes

@pytest.mark.parametrize("range_high", (0, 1))
@pytest.mark.parametrize("seed", SEEDS)
def test_frame_timing(harness, seed, range_high):
    trace = simulate(harness, scenario="frame", seed=seed, range=range_high)
    check_known(trace)
    check_select_moves_with_sample_low(trace)

    reset_start, signal_start = trace.pass_starts()
    check_pass(trace, reset_start, seed, 0)
    check_pass(trace, signal_start, seed, 1)

    # WAKE is the clock before the reset pass, and only there. start takes three
    # synchronizer stages and an edge detector.
    wake = trace.rising[trace.rising.index(reset_start) - 1]
    assert wake == trace.edges_after(trace.rises("start")[0])[3]
    assert trace.changes("pixel_reset", trace.rising[6]) == [(wake, 1), (reset_start, 0)]
    assert trace.changes("busy", wake - 1, reset_start) == [(wake, 1)]

    assert len(trace.rises("valid")) == 16
    assert len(trace.rises("sample")) == 16
    assert trace.at("range_q", reset_start) == range_high
    assert trace.at("bias_en", 0) == 1 and trace.changes("bias_en") == []


# (c) a 20 ns power_down pulse inside a transfer

@pytest.mark.parametrize("offset", (20_000, 80_000), ids=("clock_high", "clock_low"))
@pytest.mark.parametrize("measurement", (0, 3, 7))
def test_short_pulse_leaves_no_valid(harness, measurement, offset):
    trace = simulate(harness, scenario="pulse", measurement=measurement, offset=offset)
    pulse = trace.marks["pulse"]
    start = trace.pass_starts()[0]
    edges = trace.edges_after(start - 1)
    transfer = edges[3 * measurement + 1]
    assert transfer < pulse and pulse + 20_000 < transfer + PERIOD, "the pulse is not inside the transfer"
    assert trace.changes("bias_en", pulse - 1, pulse + 20_000) == [(pulse, 0), (pulse + 20_000, 1)]

    # Earlier measurements are flagged, this one and any later ones are not
    assert len(trace.rises("valid", 0, pulse)) == measurement
    assert trace.changes("valid", pulse - 1) == []
    assert trace.at("busy", pulse) == 0

    # The pass is abandoned and the sequencer waits for a new start
    assert trace.changes("busy", pulse) == []
    assert trace.at("sample", trace.times[-1]) == 0
    assert trace.at("transfer", trace.times[-1]) == 0


def test_pulse_during_valid_gives_one_fall(harness):
    trace = simulate(harness, scenario="pulse", measurement=2, cycle=2, offset=10_000)
    pulse = trace.marks["pulse"]
    hold = trace.edges_after(pulse - PERIOD)[0]
    assert trace.changes("valid", hold - 1) == [(hold, 1), (pulse, 0)]


# A sleep that begins before a pass does is not a sleep in that pass

@pytest.mark.parametrize("integrate, lead, kept", [
    (1, 0, True), (1, 1, True), (1, 2, True), (1, 3, False),
    (0, 2, True), (0, 3, True), (0, 4, False), (0, 5, False)])
def test_sleep_at_pass_start(harness, integrate, lead, kept):
    seed = 0x8000
    trace = simulate(harness, scenario="late_pulse", seed=seed, integrate=integrate, lead=lead)
    check_known(trace)
    pulse = trace.marks["pulse"]
    released = pulse + 20_000
    passes = 2 if integrate else 1
    starts = trace.pass_starts()

    if not kept:
        assert trace.changes("valid", pulse - 1) == []
        assert len(trace.rises("valid")) == 8 * (passes - 1)
        assert trace.at("busy", trace.times[-1]) == 0
        return

    last = starts[-1]
    assert len(trace.rises("valid")) == 8 * passes
    assert trace.rises("valid", pulse, last) == []
    check_pass(trace, last, seed, passes - 1)
    assert last - released >= 500_000
    resets = trace.rises("pixel_reset", pulse)
    if integrate:
        assert resets == []
    else:
        assert resets and resets[-1] == trace.rising[trace.rising.index(last) - 1]


# (d) power_down and start together in INTEGRATE

@pytest.mark.parametrize("sleep", (2000, 0), ids=("long_sleep", "short_sleep"))
@pytest.mark.parametrize("lag", (0, PERIOD), ids=("together", "start_one_clock_later"))
@pytest.mark.parametrize("release", (1_000, 30_000, 62_000, 63_000, 100_000, 124_000))
def test_sleep_with_start_keeps_frame(harness, release, lag, sleep):
    seed = 0xACE1
    trace = simulate(harness, scenario="sleep_start", seed=seed, release=release, lag=lag, sleep=sleep)
    check_known(trace)
    check_select_moves_with_sample_low(trace)
    released = trace.marks["release"]
    asleep = trace.rises("power_down")[0]

    reset_start, signal_start = trace.pass_starts()
    assert reset_start < asleep < released < signal_start
    check_pass(trace, reset_start, seed, 0)
    check_pass(trace, signal_start, seed, 1)

    # RESUME without a pixel reset, nothing measured while asleep
    assert trace.rises("pixel_reset", asleep) == []
    assert trace.changes("sample", asleep, released) == []
    assert trace.changes("valid", asleep, signal_start) == []
    assert len(trace.rises("valid", signal_start)) == 8

    # Synchronized at the second edge, RESUME for the two clocks after the third
    assert signal_start == trace.edges_after(released)[4]
    assert signal_start - released >= 500_000
    first_transfer_end = trace.edges_after(signal_start)[1]
    assert first_transfer_end - released <= 875_000


# Wake from a sleep outside a frame with start pending

@pytest.mark.parametrize("release", (1_000, 30_000, 62_000, 63_000, 100_000, 124_000))
def test_wake_with_start_pending(harness, release):
    trace = simulate(harness, scenario="wake", seed=0xACE1, release=release)
    check_known(trace)
    released = trace.marks["release"]
    edges = trace.edges_after(released)

    # start through its synchronizer at the fourth edge, WAKE for one clock
    assert trace.rises("pixel_reset") == [edges[3]]
    (reset_start,) = trace.pass_starts()
    assert reset_start == edges[4]
    first_transfer_end = trace.edges_after(reset_start)[1]
    assert first_transfer_end - released <= 875_000
    check_pass(trace, reset_start, 0xACE1, 0)


# Co-simulation of spice/logic.sp alone in ngspice

def crossings(times, volts, level, rising):
    found = []
    for index in range(1, len(times)):
        low, high = volts[index - 1], volts[index]
        if (low < level <= high) if rising else (low >= level > high):
            fraction = (level - low) / (high - low)
            found.append(times[index - 1] + fraction * (times[index] - times[index - 1]))
    return found


def test_cosimulation(tmp_path):
    ngspice = tool("ngspice")
    run([tool("iverilog"), "-g2012", "-o", str(tmp_path / "lucentblock_logic.vvp"), *map(str, RTL)])

    # Only the sign-off tool fills in $ROOT, and ngspice lowers the case of the path, so the
    # model is built beside a copy of the deck and named by a relative lower-case path
    wrapper = (ROOT / "spice" / "logic.sp").read_text()
    model = "$ROOT/build/logic/lucentblock_logic.vvp"
    assert model in wrapper
    (tmp_path / "logic.sp").write_text(wrapper.replace(model, "./lucentblock_logic.vvp"))
    deck = (CASES / "logic_cosim.sp").read_text()
    assert ".include ../../spice/logic.sp" in deck
    (tmp_path / "deck.sp").write_text(deck.replace(".include ../../spice/logic.sp", ".include logic.sp"))

    done = run([ngspice, "-b", "deck.sp"], cwd=tmp_path)
    log = done.stdout + done.stderr
    for problem in ("Unable to open", "rror", "mismatched", "arning"):
        assert problem not in log, log

    columns = [line.split() for line in (tmp_path / "cosim.txt").read_text().splitlines()]
    names = ("clk", "sample", "valid", "bias_en", "pixel_reset", *(f"sel{bit}" for bit in range(16)))
    waves = {name: [float(row[2 * index + 1]) for row in columns] for index, name in enumerate(names)}
    times = [float(row[0]) for row in columns]
    vdd = 1.8
    level = vdd / 2

    clock_rises = crossings(times, waves["clk"], level, True)
    clock_falls = crossings(times, waves["clk"], level, False)
    sample_rises = crossings(times, waves["sample"], level, True)
    sample_falls = crossings(times, waves["sample"], level, False)
    valid_rises = crossings(times, waves["valid"], level, True)
    valid_falls = crossings(times, waves["valid"], level, False)

    def lag(event, clock):
        return event - max(edge for edge in clock if edge <= event)

    # One reset pass: eight samples three clocks apart, each one clock long
    assert len(sample_rises) == 8 and len(sample_falls) == 8
    assert len(valid_rises) == 8 and len(valid_falls) == 8
    for rise, fall in zip(sample_rises, sample_falls):
        assert fall - rise == pytest.approx(125e-9, abs=1e-9)
    for first, second in zip(sample_rises, sample_rises[1:]):
        assert second - first == pytest.approx(375e-9, abs=1e-9)

    # Outputs follow their clock edge within the model's delay and edge
    for event in sample_rises + valid_rises:
        assert 0 < lag(event, clock_rises) < 2e-9
    for event in valid_falls:
        assert 0 < lag(event, clock_falls) < 2e-9
    for rise, fall in zip(valid_rises, valid_falls):
        assert fall - rise == pytest.approx(62.5e-9, abs=1e-9)
        assert any(sample < rise for sample in sample_rises)

    # bias_en from the start, one WAKE, and the rows of seed 16'hACE1 pixel by pixel
    assert min(waves["bias_en"][bisect.bisect_left(times, 2e-9):]) == pytest.approx(vdd, abs=0.01)
    assert len(crossings(times, waves["pixel_reset"], level, True)) == 1
    for row, sample in zip(patterns.rows(0xACE1, 8), sample_rises):
        middle = bisect.bisect_left(times, sample + 60e-9)
        for bit in range(16):
            assert waves[f"sel{bit}"][middle] == pytest.approx(vdd * (row >> bit & 1), abs=0.01), bit
