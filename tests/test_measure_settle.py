"""Tests of measure.settle on PWL transfers with known settling errors."""

import pytest

PERIOD = 125e-9
SPACING = 3e-6
INJECTION = -5e-3


def build(spice, errors, hold=1.5e-6, name="settle", omit=(), phi2_opens=True, phi2_delay=5e-9):
    """One transfer for each error, with vout that error away from its final value.

    vout ramps from final + error at the end of transfer to final three periods
    later, and starts to move 1.5 ns before phi2 crosses its threshold on the way
    down (the switch turning off), so the final value needs the 2 ns lead.
    """
    Wave, vdd = spice.Wave, spice.vdd
    transfer, phi2 = Wave(0), Wave(0)
    vout = Wave(0.9)

    for index, error in enumerate(errors):
        start = 200e-9 + index * SPACING
        final = 0.60 + 0.05 * index
        opening = start + hold

        transfer.step(start, vdd)
        phi2.step(start + phi2_delay, vdd)
        transfer.step(start + 2 * PERIOD, 0)

        vout.hold(start + 10e-9)
        vout.to(start + 20e-9, final - 0.05)
        vout.to(start + PERIOD, final + error)
        vout.to(start + 4 * PERIOD, final)

        vout.hold(opening - 1.5e-9)
        vout.to(opening + 2e-9, final + INJECTION)
        if phi2_opens:
            phi2.step(opening, 0, edge=4e-9)
        vout.step(opening + 200e-9, 0.9)

    waves = {"vout": vout, "transfer": transfer, "phi2": phi2}
    stop = 200e-9 + len(errors) * SPACING
    return spice.raw(name, stop, {node: wave for node, wave in waves.items() if node not in omit})


ORDERS = [
    [0.2e-3, -0.6e-3, 0.4e-3],
    [0.6e-3, 0.2e-3, -0.4e-3],
    [-0.1e-3, 0.2e-3, 0.6e-3],
    [-0.6e-3, 0.2e-3],
]


@pytest.mark.parametrize("errors", ORDERS, ids=["worst_middle", "worst_first", "worst_last", "worst_negative"])
def test_worst_transfer(spice, measure, errors):
    raw = build(spice, errors)
    result = measure("settle", raw)
    assert result.returncode == 0, result.stderr
    assert result.figures == pytest.approx({"error_mv": 0.6}, abs=2e-4)


def test_single_transfer(spice, measure):
    result = measure("settle", build(spice, [0.35e-3]))
    assert result.returncode == 0, result.stderr
    assert result.figures == pytest.approx({"error_mv": 0.35}, abs=2e-4)


def test_period_sets_end_of_transfer(spice, measure):
    # Two periods after the edge, one third of the ramp has gone
    raw = build(spice, [0.2e-3, 0.6e-3])
    result = measure("settle", raw, "--period", "250e-9")
    assert result.returncode == 0, result.stderr
    assert result.figures == pytest.approx({"error_mv": 0.4}, abs=2e-4)


def test_short_hold_fails(spice, measure, failed):
    failed(measure("settle", build(spice, [0.2e-3, 0.3e-3], hold=0.9e-6)))


def test_phi2_closing_after_transfer_fails(spice, measure, failed):
    failed(measure("settle", build(spice, [0.2e-3], phi2_delay=200e-9)))


def test_second_transfer_inside_hold_fails(spice, measure, failed):
    Wave, vdd = spice.Wave, spice.vdd
    transfer, phi2, vout = Wave(0), Wave(0), Wave(0.9)
    for start in (200e-9, 1.4e-6):
        transfer.step(start, vdd)
        transfer.step(start + 2 * PERIOD, 0)
    phi2.step(205e-9, vdd)
    phi2.step(2.6e-6, 0)
    vout.step(300e-9, 0.6)
    raw = spice.raw("overlap", 3e-6, {"vout": vout, "transfer": transfer, "phi2": phi2})
    failed(measure("settle", raw))


def test_phi2_that_never_opens_fails(spice, measure, failed):
    failed(measure("settle", build(spice, [0.2e-3], phi2_opens=False)))


def test_missing_raw_fails(tmp_path, measure, failed):
    failed(measure("settle", tmp_path / "absent.raw"))


@pytest.mark.parametrize("drop", [8, 4000], ids=["last_point_cut", "points_missing"])
def test_truncated_raw_fails(spice, measure, failed, drop):
    raw = build(spice, [0.2e-3, 0.3e-3])
    assert measure("settle", raw).returncode == 0
    failed(measure("settle", spice.cut(raw, drop)))


def test_missing_vector_fails(spice, measure, failed):
    failed(measure("settle", build(spice, [0.2e-3], omit=("phi2",))))
