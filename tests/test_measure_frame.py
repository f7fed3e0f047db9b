"""Tests of measure.frame on PWL waveforms with known pairs."""

from dataclasses import dataclass, field

import pytest

from measure import patterns

PERIOD = 125e-9
PIXELS = 16
GAIN = {True: 1 / 16, False: 1 / 8}


@dataclass
class Frame:
    seed: int
    high: bool = True
    read_high: bool = None
    errors: dict = field(default_factory=dict)
    counts: tuple = (8, 8)
    numbers: tuple = (0, 1)
    signal_range_q: bool = None


def reset_level(k, pixel):
    return 0.90 - 0.002 * k - 0.0007 * pixel


def swing(k, pixel):
    # Unequal pixels, so a wrong bit order or a wrong pixel changes the sum
    return 0.004 + 0.023 * pixel + 0.002 * k


def build(spice, frames, name="frame", omit=(), stray_valid=False):
    """Write the frame bench's vectors for `frames` and return the raw and the pairs.

    Each measurement takes three clocks: lines sampled until phi1e falls, vout
    settling in transfer, valid falling in mid-hold. The lines and vout sit at
    other levels, different in the two passes, away from those instants, so a
    reading at the wrong edge shows.
    """
    Wave, vdd = spice.Wave, spice.vdd
    logic = {node: Wave(0) for node in ("valid", "phi1e", "busy", "pass", "range_q")}
    vout = Wave(0.9)
    lines = [Wave(0.9) for _ in range(PIXELS)]
    pairs = []

    now = 200e-9
    for number, frame in enumerate(frames):
        read_high = frame.high if frame.read_high is None else frame.read_high
        words = patterns.rows(frame.seed, 8)
        logic["range_q"].step(now, vdd if read_high else 0)
        now += PERIOD

        held = {}
        for pass_index, (count, pass_number) in enumerate(zip(frame.counts, frame.numbers)):
            if pass_index == 1 and frame.signal_range_q is not None:
                logic["range_q"].step(now - 50e-9, vdd if frame.signal_range_q else 0)
            logic["busy"].step(now, vdd)
            logic["pass"].step(now, vdd * pass_number)

            for k in range(count):
                start = now + PERIOD + 3 * k * PERIOD
                if pass_index == 0:
                    levels = [reset_level(k, pixel) for pixel in range(PIXELS)]
                    output = 0.93 - 0.001 * k
                    held[k] = output
                else:
                    levels = [reset_level(k, pixel) - swing(k, pixel) for pixel in range(PIXELS)]
                    summed = sum(swing(k, pixel) for pixel in patterns.selected(words[k]))
                    measured = GAIN[frame.high] * summed + frame.errors.get(k, 0.0)
                    output = held.get(k, 0.93) - measured
                    expected = GAIN[read_high] * summed
                    pairs.append(dict(frame=number, k=k, word=words[k], high=read_high,
                                      expected=expected, measured=measured, error=measured - expected))

                for pixel, line in enumerate(lines):
                    line.step(start + 5e-9, levels[pixel])
                logic["phi1e"].step(start + 2e-9, vdd)
                logic["phi1e"].step(start + PERIOD - 10e-9, 0)
                moved = 0.05 if pass_index == 0 else -0.03
                for pixel, line in enumerate(lines):
                    line.step(start + PERIOD, levels[pixel] + moved + 0.001 * pixel)

                vout.step(start + PERIOD + 20e-9, output + (3e-3 if pass_index == 0 else -2e-3))
                logic["valid"].step(start + 2 * PERIOD, vdd)
                vout.step(start + 2 * PERIOD + 20e-9, output)
                logic["valid"].step(start + 2.5 * PERIOD, 0)
                vout.step(start + 3 * PERIOD - 5e-9, 0.9)

            now += PERIOD + 3 * count * PERIOD + PERIOD
            logic["busy"].step(now, 0)
            now += 500e-9

    if stray_valid:
        logic["valid"].step(now, vdd)
        logic["valid"].step(now + 60e-9, 0)
        now += 100e-9

    waves = {"vout": vout, **logic, **{f"line{pixel}": line for pixel, line in enumerate(lines)}}
    waves = {node: wave for node, wave in waves.items() if node not in omit}
    return spice.raw(name, now + 200e-9, waves), pairs


def table(stdout):
    rows = []
    for line in stdout.splitlines():
        fields = line.split()
        if fields and fields[0].isdigit():
            frame, range_name, k, word, expected, measured, error = fields
            rows.append(dict(frame=int(frame), high=range_name == "high", k=int(k), word=int(word, 16),
                             expected=float(expected), measured=float(measured), error=float(error)))
    return rows


def check_table(result, pairs):
    rows = table(result.stdout)
    assert len(rows) == len(pairs)
    for row, pair in zip(rows, pairs):
        assert (row["frame"], row["k"], row["word"], row["high"]) == (pair["frame"], pair["k"], pair["word"], pair["high"])
        for key in ("expected", "measured", "error"):
            assert row[key] == pytest.approx(1e3 * pair[key], abs=2e-4)


def test_exact_pairs(spice, measure):
    raw, pairs = build(spice, [Frame(seed=0xACE1)])
    result = measure("frame", raw, "--seed", "0xace1")
    assert result.returncode == 0, result.stderr
    assert result.figures == pytest.approx({"error_mv": 0.0, "pairs": 8}, abs=2e-4)
    check_table(result, pairs)
    assert min(abs(pair["measured"]) for pair in pairs) > 5e-3


@pytest.mark.parametrize("errors", [{2: 0.3e-3, 5: -0.7e-3}, {2: -0.7e-3, 5: 0.3e-3}], ids=["worst_later", "worst_first"])
def test_worst_of_two_pairs(spice, measure, errors):
    raw, pairs = build(spice, [Frame(seed=0x1D2C, errors=errors)])
    result = measure("frame", raw, "--seed", "0x1d2c")
    assert result.returncode == 0, result.stderr
    assert result.figures["error_mv"] == pytest.approx(0.7, abs=2e-4)
    check_table(result, pairs)
    assert [row["error"] for row in table(result.stdout)][2] == pytest.approx(1e3 * errors[2], abs=2e-4)


@pytest.mark.parametrize("high", [True, False], ids=["high", "low"])
@pytest.mark.parametrize("read_high", [True, False], ids=["read_high", "read_low"])
def test_range_sets_gain(spice, measure, high, read_high):
    raw, pairs = build(spice, [Frame(seed=0x0F0F, high=high, read_high=read_high)])
    result = measure("frame", raw, "--seed", "3855")
    assert result.returncode == 0, result.stderr
    check_table(result, pairs)

    worst = max(abs(pair["error"]) for pair in pairs)
    assert result.figures["error_mv"] == pytest.approx(1e3 * worst, abs=2e-4)
    if high == read_high:
        assert worst == 0.0
    else:
        # The swapped range doubles or halves every expected value
        assert 1e3 * worst > 10


@pytest.mark.parametrize("order", ["worst_in_second", "worst_in_first"])
def test_two_frames(spice, measure, order):
    small, large = {1: 0.2e-3}, {6: -0.9e-3}
    first, second = (small, large) if order == "worst_in_second" else (large, small)
    frames = [Frame(seed=0xBEEF, high=True, errors=first), Frame(seed=12345, high=False, errors=second)]
    raw, pairs = build(spice, frames)
    result = measure("frame", raw, "--seed", "0xBEEF", "--seed", "12345")
    assert result.returncode == 0, result.stderr
    assert result.figures == pytest.approx({"error_mv": 0.9, "pairs": 16}, abs=2e-4)
    check_table(result, pairs)


def test_wrong_seed_is_seen(spice, measure):
    raw, _ = build(spice, [Frame(seed=0xACE1)])
    result = measure("frame", raw, "--seed", "0xace2")
    assert result.returncode == 0, result.stderr
    assert result.figures["error_mv"] > 1.0


@pytest.mark.parametrize("seeds", [["1"], ["1", "2", "3"]], ids=["too_few", "too_many"])
def test_seed_count_must_match(spice, measure, failed, seeds):
    raw, _ = build(spice, [Frame(seed=1), Frame(seed=2, high=False)])
    arguments = [item for seed in seeds for item in ("--seed", seed)]
    failed(measure("frame", raw, *arguments))


def test_range_change_inside_frame_fails(spice, measure, failed):
    raw, _ = build(spice, [Frame(seed=7, signal_range_q=False)])
    failed(measure("frame", raw, "--seed", "7"))


@pytest.mark.parametrize("counts", [(8, 7), (9, 8)], ids=["short_signal", "long_reset"])
def test_pass_length_must_be_eight(spice, measure, failed, counts):
    raw, _ = build(spice, [Frame(seed=7, counts=counts)])
    failed(measure("frame", raw, "--seed", "7"))


def test_valid_outside_busy_fails(spice, measure, failed):
    raw, _ = build(spice, [Frame(seed=7)], stray_valid=True)
    failed(measure("frame", raw, "--seed", "7"))


def test_signal_pass_first_fails(spice, measure, failed):
    raw, _ = build(spice, [Frame(seed=7, numbers=(1, 0))])
    failed(measure("frame", raw, "--seed", "7"))


def test_missing_raw_fails(tmp_path, measure, failed):
    failed(measure("frame", tmp_path / "absent.raw", "--seed", "7"))


@pytest.mark.parametrize("drop", [8, 4000], ids=["last_point_cut", "points_missing"])
def test_truncated_raw_fails(spice, measure, failed, drop):
    raw, _ = build(spice, [Frame(seed=7)])
    assert measure("frame", raw, "--seed", "7").returncode == 0
    failed(measure("frame", spice.cut(raw, drop), "--seed", "7"))


def test_missing_vector_fails(spice, measure, failed):
    raw, _ = build(spice, [Frame(seed=7)], omit=("busy",))
    failed(measure("frame", raw, "--seed", "7"))


def test_flat_valid_fails(spice, measure, failed):
    nodes = ["vout", "valid", "phi1e", "busy", "pass", "range_q", *(f"line{pixel}" for pixel in range(PIXELS))]
    raw = spice.raw("flat", 1e-6, {node: spice.Wave(0.9 if node.startswith("line") else 0) for node in nodes})
    failed(measure("frame", raw, "--seed", "7"))
