"""Tests of measure.scene: reconstruction, PSNR, harness output and a one-block run."""

import math

import numpy as np
import pytest

from measure import patterns, scene
from measure.cli import MeasureError

CASES = scene.ROOT / "tests" / "cases"
SWING = 0.3


def block_lines(number, reset_at=2000.0, span=7750.0, signal_level=0.9, error=0.0):
    """Harness lines of one block whose lines sample at 1.0 V and then `signal_level`, with
    pairs of 1/16 of the selected swings and `error` added to pair 3."""
    rows = scene.phi()
    lines = [f"reset {number} {reset_at:.3f}"]
    for pass_number in (0, 1):
        for index in range(scene.MEASUREMENTS):
            at = reset_at + 125.0 + 375.0 * index + span * pass_number
            level = 1.0 if pass_number == 0 else signal_level
            vout = 0.97
            if pass_number == 1:
                vout -= (1.0 - signal_level) * rows[index].sum() / 16 + (error if index == 3 else 0.0)
            levels = " ".join([f"{level:.9f}"] * scene.PIXELS)
            lines.append(f"measurement {number} {pass_number} {index} {at:.3f} {vout:.9f} {levels}")
    return lines


def output(count=2, changes=()):
    """Harness output of `count` blocks, block i with the settings changes[i]."""
    settings = [*changes, *[{}] * count][:count]
    lines = [line for number in range(count) for line in block_lines(number, **settings[number])]
    return "\n".join(lines + [f"blocks {count}"]) + "\n"


# Reconstruction

@pytest.mark.parametrize("atom, weight", [(0, 0.8), (5, SWING), (10, -SWING), (15, 0.05)])
def test_one_atom_is_recovered_exactly(atom, weight):
    basis = scene.dct_basis()
    pixels = weight * basis[:, atom]
    matrix = scene.phi()
    estimate = scene.reconstruct(matrix @ pixels, matrix, basis)
    assert np.allclose(estimate, pixels, atol=1e-12)


def test_two_atoms_are_recovered_exactly():
    basis = scene.dct_basis()
    pixels = 0.6 * basis[:, 0] - 0.1 * basis[:, 4]
    matrix = scene.phi()
    assert np.allclose(scene.reconstruct(matrix @ pixels, matrix, basis), pixels, atol=1e-12)


def test_basis_is_orthonormal_and_flat_first():
    basis = scene.dct_basis()
    assert np.allclose(basis.T @ basis, np.eye(scene.PIXELS), atol=1e-12)
    assert np.allclose(basis[:, 0], 0.25)
    # Atom 1 varies along a row and is constant down a column
    assert np.allclose(basis[:, 1].reshape(4, 4), basis[:4, 1][None, :])


def test_patterns_follow_the_seed_bits():
    matrix = scene.phi(0x1D2C)
    for row, word in zip(matrix, patterns.rows(0x1D2C, scene.MEASUREMENTS)):
        assert list(np.flatnonzero(row)) == patterns.selected(word)


def test_psnr_known_error():
    truth = np.zeros((32, 32))
    assert scene.psnr(truth, truth + 0.004, 0.4) == pytest.approx(40.0, abs=1e-9)
    # Twice the error is 6.02 dB less, whatever its sign
    assert scene.psnr(truth, truth - 0.008, 0.4) == pytest.approx(40.0 - 20 * math.log10(2), abs=1e-9)


def test_exact_reconstruction_has_no_psnr():
    with pytest.raises(MeasureError):
        scene.psnr(np.ones(4), np.ones(4), 0.4)


def test_blocks_are_raster_ordered_and_round_trip():
    image = np.arange(32 * 32, dtype=float).reshape(32, 32)
    pieces = scene.blocks(image)
    assert pieces.shape == (64, 16)
    assert list(pieces[1][:4]) == list(image[0, 4:8])
    assert list(pieces[8][4:8]) == list(image[5, 0:4])
    assert np.array_equal(scene.assemble(pieces), image)


def test_scene_is_fixed_and_in_range():
    first, second = scene.scene(), scene.scene()
    assert np.array_equal(first, second)
    assert first.shape == (32, 32)
    assert first.max() == 1.0 and first.min() > 0.0


@pytest.mark.parametrize("square, charge", [(0.0, 9.5), (0.001, 7.928203230275509)])
def test_peak_current(square, charge):
    values = {"CONVERSION": 0.04, "CONVERSION_SQUARE": square}
    assert scene.peak_current(values, 10000.0) == pytest.approx(charge / 10000.0 * 1e-6, rel=1e-9)


# Parameters

def test_defaults_take_the_nominal_conversion():
    values, source = scene.parameters(None)
    assert (values, source) == ({"CONVERSION": scene.NOMINAL_CONVERSION}, "nominal")


def test_parameter_file_sets_the_conversion():
    values, source = scene.parameters(CASES / "scene_parameters.txt")
    assert (values["CONVERSION"], source) == (0.05, "model")


def test_missing_parameter_file_fails(measure, failed, tmp_path):
    failed(measure("scene", "--out", tmp_path, "--parameters", tmp_path / "missing.txt"))


def test_missing_out_fails(measure, failed):
    failed(measure("scene"))


# Harness output

def test_good_output_gives_pairs():
    frames = scene.parse(output(), 2)
    measured, swings, span, lasting = scene.pairs(frames[1])
    assert np.allclose(measured, scene.phi().sum(axis=1) * 0.1 / 16)
    assert np.allclose(swings, 0.1)
    assert span == pytest.approx(7750.0)
    assert lasting == pytest.approx(125.0 + 375.0 * 7 + 7750.0)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("measurement 1 1 3", "measurement 1 1 3 extra", 1),
    lambda text: text.replace(" 0.970000000", " 0,970000000", 1),
    lambda text: text.replace("measurement 0 1 5", "measurement 0 1 6", 1),
    lambda text: text.replace("measurement 0 0 2", "measurement 0 2 2", 1),
    lambda text: text.replace("blocks 2", ""),
    lambda text: text.replace("blocks 2", "blocks 3"),
    lambda text: text.replace("reset 1", "resat 1"),
    lambda text: text + "error block 1 did not finish its frame\n",
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("measurement 1 0 7")),
], ids=["extra_word", "bad_number", "index_skipped", "no_such_pass", "unfinished", "count", "unknown_word",
        "harness_error", "short_pass"])
def test_garbled_output_fails(change):
    with pytest.raises(MeasureError):
        scene.parse(change(output()), 2)


@pytest.mark.parametrize("order", ["worst_first", "worst_last"])
def test_worst_pair_error_and_drop(order):
    small, large = dict(signal_level=0.85, error=0.2e-3), dict(signal_level=0.7, error=-0.9e-3)
    first, second = (large, small) if order == "worst_first" else (small, large)
    frames = scene.parse(output(2, [first, second]), 2)
    error, drop = scene.worst(frames, scene.phi(), 1 / 16, 1.0)
    assert error == pytest.approx(0.9e-3, abs=1e-8)
    assert drop == pytest.approx(0.3, abs=1e-8)


def test_unequal_spans_fail():
    lines = block_lines(0)
    lines[-1] = lines[-1].replace(f"{2000.0 + 125.0 + 375.0 * 7 + 7750.0:.3f}", "10762.000")
    frames = scene.parse("\n".join(lines + ["blocks 1"]), 1)
    with pytest.raises(MeasureError):
        scene.pairs(frames[0])


# One block through the harness

def test_one_block_through_the_model(tmp_path):
    currents = np.linspace(0.1e-9, 1.0e-9, scene.PIXELS)[::-1]
    values = {"CONVERSION": 0.04}
    frame, = scene.simulate(currents[None, :], tmp_path, values)
    measured, swings, span, _ = scene.pairs(frame)

    # Every line falls by conversion times charge over the pair, and each pair is 1/16 of its sum
    expected = 0.04 * currents * span * 1e6
    assert expected.max() > 0.2
    assert np.allclose(swings, expected[None, :], rtol=1e-3)
    assert np.allclose(measured, scene.phi() @ expected / 16, rtol=1e-3)


def test_short_currents_line_fails(tmp_path):
    with pytest.raises(MeasureError):
        scene.simulate(np.full((1, 15), 1e-10), tmp_path, {"CONVERSION": 0.04})
