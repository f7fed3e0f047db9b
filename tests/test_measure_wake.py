"""Tests of measure.wake on PWL passes with known wake times."""

import pytest

PERIOD = 125e-9
MEASUREMENTS = 8
TOLERANCE = 0.5e-3


class Bench:
    """The wake bench's vectors, written pass by pass in time order."""

    def __init__(self, spice):
        self.spice = spice
        Wave = spice.Wave
        self.vout = Wave(0.9)
        self.transfer, self.busy, self.number, self.power_down = Wave(0), Wave(0), Wave(0), Wave(spice.vdd)
        self.now = 0.0

    def release(self, at):
        self.power_down.step(at, 0)

    def sleep(self, at):
        self.power_down.step(at, self.spice.vdd)

    def add_pass(self, start, number, deviations=(), frame=0):
        """One pass whose vout at each end of transfer is its reference plus a deviation.

        A deviating pass drifts during hold so that the end of hold tells the
        opposite story, in case the end of transfer is taken at the wrong edge.
        Returns the end of transfer of each measurement.
        """
        vdd = self.spice.vdd
        self.busy.step(start, vdd)
        self.number.step(start, vdd * number)
        ends = []
        for k in range(MEASUREMENTS):
            reference = 0.70 - 0.01 * k - 0.03 * frame
            deviation = deviations[k] if k < len(deviations) else 0.0
            drift = 0.0
            if deviations:
                drift = -deviation if abs(deviation) > TOLERANCE else 2e-3

            sample = start + PERIOD + 3 * k * PERIOD
            self.transfer.step(sample + PERIOD, vdd)
            self.vout.hold(sample + PERIOD)
            self.vout.to(sample + 2 * PERIOD, reference + deviation)
            self.vout.to(sample + 3 * PERIOD - 10e-9, reference + deviation + drift)
            self.vout.to(sample + 3 * PERIOD - 5e-9, 0.9)
            self.transfer.step(sample + 3 * PERIOD, 0)
            ends.append(sample + 2 * PERIOD)
        self.now = start + PERIOD + 3 * MEASUREMENTS * PERIOD + PERIOD
        self.busy.step(self.now, 0)
        return ends

    def raw(self, name="wake", omit=()):
        waves = {"vout": self.vout, "transfer": self.transfer, "pass": self.number,
                 "busy": self.busy, "power_down": self.power_down}
        return self.spice.raw(name, self.now + 300e-9, {node: wave for node, wave in waves.items() if node not in omit})


def wake_time(release, ends, deviations):
    padded = [*deviations, *[0.0] * (MEASUREMENTS - len(deviations))]
    settled = [end for end, deviation in zip(ends, padded) if abs(deviation) <= TOLERANCE]
    return settled[0] - release if settled else None


def wake_and_resume(spice, woken_first, woken_second, extra_release=False):
    """Frame 0 wakes into its reset pass, frame 1 resumes into its signal pass.

    Returns the bench and the wake time of each release, None where no
    transfer settles.
    """
    bench = Bench(spice)
    first_release = 300e-9
    bench.release(first_release)
    first_ends = bench.add_pass(first_release + 300e-9, 0, woken_first, frame=0)
    if extra_release:
        bench.sleep(bench.now + 200e-9)
        bench.release(bench.now + 600e-9)
    bench.add_pass(bench.now + 2e-6, 1, frame=0)

    bench.add_pass(bench.now + 1e-6, 0, frame=1)
    bench.sleep(bench.now + 200e-9)
    second_release = bench.now + 1.5e-6
    bench.release(second_release)
    second_ends = bench.add_pass(second_release + 500e-9, 1, woken_second, frame=1)

    return bench, [wake_time(first_release, first_ends, woken_first), wake_time(second_release, second_ends, woken_second)]


FAST = [0.1e-3, -0.2e-3]
SLOW = [3e-3, -2e-3, 0.7e-3, 0.9e-3, -0.45e-3]


@pytest.mark.parametrize("order", ["slow_first", "slow_last"])
def test_worst_release(spice, measure, order):
    first, second = (SLOW, FAST) if order == "slow_first" else (FAST, SLOW)
    bench, times = wake_and_resume(spice, first, second)
    result = measure("wake", bench.raw())
    assert result.returncode == 0, result.stderr
    assert abs(times[0] - times[1]) > 400e-9
    assert result.figures == pytest.approx({"wake_ns": 1e9 * max(times)}, abs=1e-3)


def test_resume_alone(spice, measure):
    bench, times = wake_and_resume(spice, [0.0], [4e-3, 0.6e-3, -0.55e-3, 0.49e-3])
    result = measure("wake", bench.raw())
    assert result.returncode == 0, result.stderr
    assert 1e9 * times[1] == pytest.approx(500 + 3 * 125 + 3 * 3 * 125)
    assert result.figures == pytest.approx({"wake_ns": 1e9 * times[1]}, abs=1e-3)


def test_tolerance_option(spice, measure):
    deviations = [4e-3, -0.8e-3, 0.3e-3]
    bench, _ = wake_and_resume(spice, deviations, FAST)
    raw = bench.raw()

    result = measure("wake", raw)
    assert result.returncode == 0, result.stderr
    assert result.figures["wake_ns"] == pytest.approx(300 + 125 + 2 * 3 * 125 + 250, abs=1e-3)

    result = measure("wake", raw, "--tolerance-mv", "1.0")
    assert result.returncode == 0, result.stderr
    assert result.figures["wake_ns"] == pytest.approx(300 + 125 + 3 * 125 + 250, abs=1e-3)


def test_no_settled_transfer_fails(spice, measure, failed):
    bench, _ = wake_and_resume(spice, FAST, [2e-3] * MEASUREMENTS)
    failed(measure("wake", bench.raw()))


def test_no_release_fails(spice, measure, failed):
    bench = Bench(spice)
    bench.power_down = spice.Wave(0)
    bench.add_pass(300e-9, 0)
    bench.add_pass(bench.now + 1e-6, 1)
    failed(measure("wake", bench.raw()))


def test_release_without_pass_fails(spice, measure, failed):
    bench, _ = wake_and_resume(spice, FAST, FAST)
    bench.sleep(bench.now + 200e-9)
    bench.release(bench.now + 400e-9)
    bench.now += 500e-9
    failed(measure("wake", bench.raw()))


def test_two_releases_before_one_pass_fail(spice, measure, failed):
    bench = Bench(spice)
    bench.release(200e-9)
    bench.sleep(400e-9)
    bench.release(700e-9)
    bench.add_pass(1e-6, 0, FAST)
    bench.add_pass(bench.now + 2e-6, 1)
    failed(measure("wake", bench.raw()))


def test_both_passes_woken_fails(spice, measure, failed):
    bench, _ = wake_and_resume(spice, FAST, FAST, extra_release=True)
    failed(measure("wake", bench.raw()))


def test_missing_raw_fails(tmp_path, measure, failed):
    failed(measure("wake", tmp_path / "absent.raw"))


@pytest.mark.parametrize("drop", [8, 4000], ids=["last_point_cut", "points_missing"])
def test_truncated_raw_fails(spice, measure, failed, drop):
    bench, _ = wake_and_resume(spice, SLOW, FAST)
    raw = bench.raw()
    assert measure("wake", raw).returncode == 0
    failed(measure("wake", spice.cut(raw, drop)))


def test_missing_vector_fails(spice, measure, failed):
    bench, _ = wake_and_resume(spice, SLOW, FAST)
    failed(measure("wake", bench.raw(omit=("busy",))))
