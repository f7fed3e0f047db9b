"""Tests of measure.wake on PWL transfers with known wake times."""

import pytest

PERIOD = 125e-9
MEASUREMENTS = 8
TOLERANCE = 0.5e-3
VREF = 1.0
# phi1e falls this long after transfer rises, as in the phase generator
PHI1E_LAG = 0.6e-9


class Bench:
    """The wake bench's vectors, written measurement by measurement in time order."""

    def __init__(self, spice):
        self.spice = spice
        Wave = spice.Wave
        self.vout, self.vout_reference = Wave(0.9), Wave(0.9)
        self.transfer, self.power_down, self.busy, self.phi1e = Wave(0), Wave(0), Wave(0), Wave(0)
        self.vref, self.vref_reference = Wave(VREF), Wave(VREF)
        self.phi1e_lag = PHI1E_LAG
        self.now = 0.0

    def release(self, at):
        self.power_down.step(at, 0)

    def sleep(self, at):
        self.power_down.step(at, self.spice.vdd)

    def leftover(self, start):
        """Sample and transfer of a pass frozen by a sleep, with busy low: in tolerance
        at once, so a count that takes it gives a short wake."""
        vdd = self.spice.vdd
        self.phi1e.step(start, vdd)
        self.phi1e.step(start + PERIOD + self.phi1e_lag, 0)
        self.transfer.step(start + PERIOD, vdd)
        self.transfer.step(start + 3 * PERIOD, 0)
        self.now = start + 3 * PERIOD

    def add_pass(self, start, deviations=(), level=0.70, vref_error=0.0):
        """Eight measurements whose vout at each end of transfer is the reference's final value
        plus a deviation.

        The reference is still 1 mV short at the end of transfer and reaches its final value
        in hold, and a deviating readout drifts in hold to tell the opposite story, in case a
        value is taken at the wrong edge. vref is off by `vref_error` as the first sample
        ends, three times that as the pass starts, and back by the first transfer's end.
        Returns the end of transfer of each measurement.
        """
        vdd = self.spice.vdd
        self.busy.step(start - 10e-9, vdd)
        for wave in (self.vref, self.vref_reference):
            wave.hold(start)
        self.vref.to(start + 1e-9, VREF + 3 * vref_error)
        self.vref.to(start + PERIOD + self.phi1e_lag, VREF + vref_error)
        self.vref.to(start + 2 * PERIOD, VREF)

        ends = []
        for k in range(MEASUREMENTS):
            final = level - 0.01 * k
            deviation = deviations[k] if k < len(deviations) else 0.0
            drift = -deviation if abs(deviation) > TOLERANCE else 2e-3

            sample = start + 3 * k * PERIOD
            self.phi1e.step(sample, vdd)
            self.phi1e.step(sample + PERIOD + self.phi1e_lag, 0)
            self.transfer.step(sample + PERIOD, vdd)
            for wave in (self.vout, self.vout_reference):
                wave.hold(sample + PERIOD)
            self.vout.to(sample + 2 * PERIOD, final + deviation)
            self.vout.to(sample + 3 * PERIOD - 10e-9, final + deviation + drift)
            self.vout_reference.to(sample + 2 * PERIOD, final - 1e-3)
            self.vout_reference.to(sample + 3 * PERIOD - 10e-9, final)
            self.transfer.step(sample + 3 * PERIOD, 0)
            for wave in (self.vout, self.vout_reference):
                wave.hold(sample + 3 * PERIOD + 5e-9)
                wave.to(sample + 3 * PERIOD + 20e-9, 0.9)
            ends.append(sample + 2 * PERIOD)
        self.now = start + 3 * MEASUREMENTS * PERIOD
        self.busy.step(self.now + 10e-9, 0)
        return ends

    def raw(self, name="wake", omit=()):
        waves = {"vout": self.vout, "vout_reference": self.vout_reference, "transfer": self.transfer,
                 "power_down": self.power_down, "busy": self.busy, "phi1e": self.phi1e, "vref": self.vref,
                 "vref_reference": self.vref_reference}
        return self.spice.raw(name, self.now + 300e-9, {node: wave for node, wave in waves.items() if node not in omit})


def wake_time(release, ends, deviations):
    padded = [*deviations, *[0.0] * (MEASUREMENTS - len(deviations))]
    settled = [end for end, deviation in zip(ends, padded) if abs(deviation) <= TOLERANCE]
    return settled[0] - release if settled else None


def wake_and_resume(spice, woken_first, woken_second, vref_errors=(0.0, 0.0), phi1e_lag=PHI1E_LAG):
    """A pass woken from sleep, an awake pass, then a pass after a second sleep.

    Returns the bench and the wake time of each release, None where no
    transfer settles.
    """
    bench = Bench(spice)
    bench.phi1e_lag = phi1e_lag
    bench.sleep(100e-9)
    first_release = 600e-9
    bench.release(first_release)
    first_ends = bench.add_pass(first_release + 250e-9, woken_first, vref_error=vref_errors[0])

    bench.add_pass(bench.now + 1e-6)
    bench.sleep(bench.now + 200e-9)
    second_release = bench.now + 1.5e-6
    bench.release(second_release)
    second_ends = bench.add_pass(second_release + 375e-9, woken_second, level=0.65, vref_error=vref_errors[1])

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
    assert result.figures["wake_ns"] == pytest.approx(1e9 * max(times), abs=1e-3)
    assert result.figures["release1_ns"] == pytest.approx(1e9 * times[0], abs=1e-3)
    assert result.figures["release2_ns"] == pytest.approx(1e9 * times[1], abs=1e-3)
    assert result.figures["release1_error_mv"] == pytest.approx(1e3 * first[0], abs=1e-3)
    assert result.figures["release2_error_mv"] == pytest.approx(1e3 * second[0], abs=1e-3)


def test_resume_alone(spice, measure):
    bench, times = wake_and_resume(spice, [0.0], [4e-3, 0.6e-3, -0.55e-3, 0.49e-3])
    result = measure("wake", bench.raw())
    assert result.returncode == 0, result.stderr
    assert 1e9 * times[1] == pytest.approx(375 + 3 * 3 * 125 + 250)
    assert result.figures["wake_ns"] == pytest.approx(1e9 * times[1], abs=1e-3)


def test_tolerance_option(spice, measure):
    deviations = [4e-3, -0.8e-3, 0.3e-3]
    bench, _ = wake_and_resume(spice, deviations, FAST)
    raw = bench.raw()

    result = measure("wake", raw)
    assert result.returncode == 0, result.stderr
    assert result.figures["wake_ns"] == pytest.approx(250 + 2 * 3 * 125 + 250, abs=1e-3)

    result = measure("wake", raw, "--tolerance-mv", "1.0")
    assert result.returncode == 0, result.stderr
    assert result.figures["wake_ns"] == pytest.approx(250 + 3 * 125 + 250, abs=1e-3)


@pytest.mark.parametrize("lag", [PHI1E_LAG, -5e-9], ids=["after_transfer_rises", "before_transfer_rises"])
def test_vref_error_at_first_sample(spice, measure, lag):
    bench, _ = wake_and_resume(spice, FAST, FAST, vref_errors=(0.3e-3, -0.8e-3), phi1e_lag=lag)
    result = measure("wake", bench.raw())
    assert result.returncode == 0, result.stderr
    assert result.figures["release1_vref_error_mv"] == pytest.approx(0.3, abs=1e-3)
    assert result.figures["release2_vref_error_mv"] == pytest.approx(-0.8, abs=1e-3)
    assert result.figures["vref_error_mv"] == pytest.approx(0.8, abs=1e-3)


def test_release_names(spice, measure, failed):
    bench, times = wake_and_resume(spice, SLOW, FAST)
    raw = bench.raw()
    result = measure("wake", raw, "--releases", "wake_early,resume_late")
    assert result.returncode == 0, result.stderr
    assert result.figures["wake_early_ns"] == pytest.approx(1e9 * times[0], abs=1e-3)
    assert result.figures["resume_late_ns"] == pytest.approx(1e9 * times[1], abs=1e-3)
    assert "release1_ns" not in result.figures

    failed(measure("wake", raw, "--releases", "wake_early"))
    failed(measure("wake", raw, "--releases", "wake_early,resume_late,wake_late"))
    failed(measure("wake", raw, "--releases", "wake_early,wake_early"))


def test_leftover_transfer_skipped(spice, measure):
    """A sleep in a pass: the sequencer finishes the frozen measurement's clocks, busy low,
    before it acts on the sleep and wakes into the next pass."""
    bench = Bench(spice)
    bench.add_pass(300e-9)
    bench.sleep(bench.now + 60e-9)
    release = bench.now + 400e-9
    bench.release(release)
    bench.leftover(release + 1e-9)
    ends = bench.add_pass(release + 500e-9, [2e-3])
    result = measure("wake", bench.raw())
    assert result.returncode == 0, result.stderr
    assert result.figures["wake_ns"] == pytest.approx(1e9 * (ends[1] - release), abs=1e-3)


def test_sample_far_from_transfer_fails(spice, measure, failed):
    bench, _ = wake_and_resume(spice, FAST, FAST, phi1e_lag=0.6 * PERIOD)
    failed(measure("wake", bench.raw()))


def test_no_settled_transfer_fails(spice, measure, failed):
    bench, _ = wake_and_resume(spice, FAST, [2e-3] * MEASUREMENTS)
    failed(measure("wake", bench.raw()))


def test_no_release_fails(spice, measure, failed):
    bench = Bench(spice)
    bench.add_pass(300e-9)
    failed(measure("wake", bench.raw()))


def test_release_without_transfer_fails(spice, measure, failed):
    bench, _ = wake_and_resume(spice, FAST, FAST)
    bench.sleep(bench.now + 200e-9)
    bench.release(bench.now + 400e-9)
    bench.now += 500e-9
    failed(measure("wake", bench.raw()))


def test_release_with_only_leftover_fails(spice, measure, failed):
    bench, _ = wake_and_resume(spice, FAST, FAST)
    bench.sleep(bench.now + 100e-9)
    release = bench.now + 300e-9
    bench.release(release)
    bench.leftover(release + 1e-9)
    failed(measure("wake", bench.raw()))


def test_missing_raw_fails(tmp_path, measure, failed):
    failed(measure("wake", tmp_path / "absent.raw"))


@pytest.mark.parametrize("drop", [8, 4000], ids=["last_point_cut", "points_missing"])
def test_truncated_raw_fails(spice, measure, failed, drop):
    bench, _ = wake_and_resume(spice, SLOW, FAST)
    raw = bench.raw()
    assert measure("wake", raw).returncode == 0
    failed(measure("wake", spice.cut(raw, drop)))


@pytest.mark.parametrize("vector", ["vout_reference", "transfer", "busy", "phi1e", "vref", "vref_reference"])
def test_missing_vector_fails(spice, measure, failed, vector):
    bench, _ = wake_and_resume(spice, SLOW, FAST)
    failed(measure("wake", bench.raw(omit=(vector,))))
