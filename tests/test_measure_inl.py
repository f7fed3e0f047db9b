"""Tests of measure.inl on PWL waveforms with a known bow."""

import numpy as np
import pytest

PERIOD = 125e-9
PIXELS = 16
GAIN = {1: 1 / 16, 0: 1 / 8}
WEIGHTS = np.arange(1, PIXELS + 1) / sum(range(1, PIXELS + 1))


def bow(levels, inl):
    """Summed swings over full scale and a parabola that no line can take up.

    The swings are evenly spaced and symmetric about their middle, so the
    parabola less its mean is orthogonal to both 1 and x. The best line is then
    exactly the ideal gain and offset, and the INL is exactly `inl`.
    """
    x = np.linspace(0.01, 0.39, levels)
    centred = (x - x.mean()) ** 2
    shape = centred - centred.mean()
    return x, inl * shape / np.max(np.abs(shape))


def build(spice, x, y, name="inl", omit=()):
    """Measurement 0 at the reset levels, then one measurement for each x and y."""
    Wave, vdd = spice.Wave, spice.vdd
    valid, phi1e = Wave(0), Wave(0)
    vout = Wave(0.9)
    lines = [Wave(0.9) for _ in range(PIXELS)]
    reference = 0.90 - 0.0007 * np.arange(PIXELS)

    now = 200e-9
    for summed, output in [(0.0, 0.0), *zip(x, y)]:
        levels = reference - summed * WEIGHTS
        held = 0.95 - output

        for pixel, line in enumerate(lines):
            line.step(now + 5e-9, levels[pixel])
        phi1e.step(now + 2e-9, vdd)
        phi1e.step(now + PERIOD - 10e-9, 0)
        for pixel, line in enumerate(lines):
            line.step(now + PERIOD, levels[pixel] + 0.05)

        vout.step(now + PERIOD + 20e-9, held + 3e-3 + 0.1 * output)
        valid.step(now + 2 * PERIOD, vdd)
        vout.step(now + 2 * PERIOD + 20e-9, held)
        valid.step(now + 2.5 * PERIOD, 0)
        vout.step(now + 3 * PERIOD - 5e-9, 0.9)
        now += 3 * PERIOD

    waves = {"vout": vout, "valid": valid, "phi1e": phi1e, **{f"line{pixel}": line for pixel, line in enumerate(lines)}}
    return spice.raw(name, now + 200e-9, {node: wave for node, wave in waves.items() if node not in omit})


@pytest.mark.parametrize("range_high", [1, 0], ids=["high", "low"])
@pytest.mark.parametrize("inl", [1e-3, 0.25e-3, -0.6e-3], ids=["1mV", "0.25mV", "0.6mV_inverted"])
def test_known_bow(spice, measure, range_high, inl):
    x, residual = bow(20, inl)
    gain = GAIN[range_high]
    raw = build(spice, x, gain * x + 2e-3 + residual)
    result = measure("inl", raw, "--range", range_high)
    assert result.returncode == 0, result.stderr
    assert result.figures == pytest.approx(
        {"inl_mv": 1e3 * abs(inl), "gain": gain, "gain_error_pct": 0.0, "levels": 20}, abs=2e-4)


def test_straight_line_has_no_inl(spice, measure):
    x, _ = bow(16, 0.0)
    raw = build(spice, x, 1.01 * x / 16 - 1e-3)
    result = measure("inl", raw, "--range", 1)
    assert result.returncode == 0, result.stderr
    assert result.figures == pytest.approx(
        {"inl_mv": 0.0, "gain": 1.01 / 16, "gain_error_pct": 1.0, "levels": 16}, abs=2e-4)


@pytest.mark.parametrize("built, given, error", [(1, 0, -50.0), (0, 1, 100.0)], ids=["high_read_as_low", "low_read_as_high"])
def test_swapped_range(spice, measure, built, given, error):
    x, residual = bow(18, 0.5e-3)
    raw = build(spice, x, GAIN[built] * x + residual)
    result = measure("inl", raw, "--range", given)
    assert result.returncode == 0, result.stderr
    assert result.figures["gain"] == pytest.approx(GAIN[built], abs=2e-6)
    assert result.figures["gain_error_pct"] == pytest.approx(error, abs=2e-4)
    assert result.figures["inl_mv"] == pytest.approx(0.5, abs=2e-4)


def test_fifteen_levels_fail(spice, measure, failed):
    x, residual = bow(15, 0.5e-3)
    raw = build(spice, x, x / 16 + residual)
    failed(measure("inl", raw, "--range", 1))


def test_range_is_required(spice, measure, failed):
    x, residual = bow(16, 0.5e-3)
    raw = build(spice, x, x / 16 + residual)
    failed(measure("inl", raw))
    failed(measure("inl", raw, "--range", 2))


def test_missing_raw_fails(tmp_path, measure, failed):
    failed(measure("inl", tmp_path / "absent.raw", "--range", 1))


@pytest.mark.parametrize("drop", [8, 4000], ids=["last_point_cut", "points_missing"])
def test_truncated_raw_fails(spice, measure, failed, drop):
    x, residual = bow(16, 0.5e-3)
    raw = build(spice, x, x / 16 + residual)
    assert measure("inl", raw, "--range", 1).returncode == 0
    failed(measure("inl", spice.cut(raw, drop), "--range", 1))


def test_missing_vector_fails(spice, measure, failed):
    x, residual = bow(16, 0.5e-3)
    raw = build(spice, x, x / 16 + residual, omit=("line9",))
    failed(measure("inl", raw, "--range", 1))


def test_range_as_swept_parameter(spice, measure, failed):
    x, residual = bow(16, 0.5e-3)
    raw = build(spice, x, x / 8 + residual)
    result = measure("inl", raw, "--range", "0.0")
    assert result.returncode == 0, result.stderr
    assert result.figures["gain"] == pytest.approx(1 / 8, abs=2e-6)
    failed(measure("inl", raw, "--range", "0.5"))
    failed(measure("inl", raw, "--range", "low"))
