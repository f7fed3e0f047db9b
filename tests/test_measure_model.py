"""Tests of the model bench's fits, its segment comparison and the model's parameter files."""

import math
import re
import shutil
import subprocess

import numpy as np
import pytest

from measure import model, modelfile
from measure.cli import MeasureError

ROOT = model.ROOT


class FakeTransfer:
    def __init__(self, high, samples, lines, vout=None, vref=1.0):
        self.high = high
        self.samples = list(samples)
        self.lines = list(lines)
        self.vout = list(vout) if vout is not None else []
        self.vref = [vref] * len(self.samples)


def pixel_line(charge, current, reset=1.03, conversion=0.042, square=-2e-4, lag=9e-9):
    lagged = charge - current * lag * 1e15
    return reset - conversion * lagged - square * lagged ** 2


# Pixel

def test_pixel_fit_recovers_conversion_and_lag():
    reset_end = 250e-9
    photo = {1: 3.2e-9, 0: 1.6e-9}
    transfers = []
    for high in (1, 0):
        samples = reset_end + 0.44e-6 + 375e-9 * np.arange(10)
        lines = [pixel_line(photo[high] * (sample - reset_end) * 1e15, photo[high]) for sample in samples]
        # the empty measurements load no line, so they sit off the curve and must be left out
        lines[0] += 1e-3
        lines[-1] += 1e-3
        transfers.append(FakeTransfer(high, samples, lines))
    values, residual = model.fit_pixel(transfers, photo, reset_end)
    assert values["CONVERSION"] == pytest.approx(0.042, rel=1e-3)
    assert values["LINE_RESET"] == pytest.approx(1.03, abs=1e-4)
    # the lag's sign and size: a factor of two or a sign slip would be far off
    assert values["LINE_LAG"] == pytest.approx(9.0, rel=0.05)
    assert residual < 2e-5


# Held value

def held_case(leak=-5e-4):
    vref = 1.0
    lines = [1.03] + list(1.02 - 0.05 * np.arange(8)) + [0.62]
    d = np.array(lines[1:-1]) - vref
    v0 = 0.998
    vout = ([v0 + leak * 16 * 0.03] + list(v0 + 16 * (70e-6 + 0.1238 * d - 4e-3 * d ** 2 - 3.6e-3 * d ** 3))
            + [v0 + leak * 16 * -0.38])
    return FakeTransfer(0, range(10), lines, vout, vref), vref, v0


@pytest.mark.parametrize("leak", [-5e-4, 5e-4])
def test_held_fit_recovers_gain_pedestal_leak_and_polynomial(leak):
    transfer, vref, v0 = held_case(leak)
    held, residual = model.fit_held(transfer, vref)
    assert held["V0"] == pytest.approx(v0, abs=1e-9)
    assert held["UNSELECTED"] == pytest.approx(leak, rel=1e-6)
    assert held["GAIN"] == pytest.approx(0.1238, rel=1e-6)
    assert held["PEDESTAL"] == pytest.approx(70e-6, rel=1e-4)
    assert held["SQUARE"] == pytest.approx(-4e-3, rel=1e-4)
    assert held["CUBE"] == pytest.approx(-3.6e-3, rel=1e-4)
    assert residual < 1e-9


def test_held_fit_refuses_lines_that_never_move():
    transfer, vref, _ = held_case()
    transfer.lines[-1] = transfer.lines[0]
    with pytest.raises(MeasureError, match="too little"):
        model.fit_held(transfer, vref)


# Settling

def transfer_step(tau, slew, start=1.0, final=0.6, begin=100e-9, end=290e-9):
    """A slew-limited first-order step from `start` to `final`, sampled every 10 ps."""
    time = np.arange(0.0, 300e-9, 10e-12)
    value = np.full_like(time, start)
    level = start
    for index in range(1, len(time)):
        if time[index] > begin:
            step = (final - level) * (1 - math.exp(-10e-12 / tau))
            step = max(-slew * 10e-12, min(slew * 10e-12, step))
            level += step
        value[index] = level
    return time, value, begin, end


@pytest.mark.parametrize("final", [0.6, 1.4])
def test_settling_recovers_tau_and_slew_in_both_directions(final):
    time, value, begin, end = transfer_step(4e-9, 20e6, final=final)
    tau, slew = model.settling(time, value, begin, end)
    assert tau == pytest.approx(4e-9, rel=0.03)
    assert slew == pytest.approx(20e6, rel=0.03)


def test_settling_refuses_a_step_too_small():
    time, value, begin, end = transfer_step(4e-9, 20e6, final=0.99)
    with pytest.raises(MeasureError, match="settling step"):
        model.settling(time, value, begin, end)


def test_settling_refuses_a_step_that_never_settles():
    time, value, begin, end = transfer_step(200e-9, 20e6)
    with pytest.raises(MeasureError, match="never settles"):
        model.settling(time, value, begin, end)


# Segment comparison

def held(values, start=1.6e-6):
    return [(start + 375e-9 * k, value) for k, value in enumerate(values)]


def test_compare_takes_the_worst_distance_in_either_order():
    transistors = held([1.0] * 6)
    model_values = held([1.0, 1.0002, 0.9993, 1.0, 1.0, 1.0001])
    assert model.compare(transistors, model_values) == pytest.approx(0.7e-3)
    assert model.compare(model_values, transistors) == pytest.approx(0.7e-3)


def test_compare_refuses_a_missing_measurement():
    with pytest.raises(MeasureError, match="not 6"):
        model.compare(held([1.0] * 6), held([1.0] * 5))


def test_swing_is_the_span_of_the_held_values_in_either_order():
    falling = held([1.004, 0.976, 0.913, 0.907, 0.842, 0.736])
    rising = held([0.736, 0.842, 0.907, 0.913, 0.976, 1.004])
    assert model.swing(falling, "high") == pytest.approx(0.268)
    assert model.swing(rising, "high") == pytest.approx(0.268)


def test_swing_under_half_the_range_fails():
    with pytest.raises(MeasureError, match="only 110.0 mV in the low"):
        model.swing(held([1.0, 0.98, 0.95, 0.93, 0.91, 0.89]), "low")


def test_compare_refuses_misaligned_valid_falls():
    with pytest.raises(MeasureError, match="valid falls"):
        model.compare(held([1.0] * 6), held([1.0] * 6, start=1.7e-6))


# Deck reading

def test_spice_numbers():
    assert model.spice_number("2.3n") == pytest.approx(2.3e-9)
    assert model.spice_number("500n") == pytest.approx(5e-7)
    assert model.spice_number("4.3u") == pytest.approx(4.3e-6)
    with pytest.raises(MeasureError):
        model.spice_number("2.3 nA")


@pytest.mark.parametrize("name, high, seed, brightest", [("high", 1, 0x3F56, 4.992e-9), ("low", 0, 0xC25F, 2.447e-9)])
def test_segment_decks_read_their_light_seed_range_and_times(name, high, seed, brightest):
    deck = model.SEGMENTS[name]
    currents = model.photocurrents(deck)
    assert len(currents) == 16
    assert max(currents) == pytest.approx(brightest)
    # nearly even light, so that every line nears full scale
    assert min(currents) > 0.85 * max(currents)
    assert model.seed_of(deck) == seed
    assert model.range_of(deck) == high
    assert model.deck_parameter(deck, "release") == pytest.approx(500e-9)


def other_decks():
    return [path for path in sorted((ROOT / "benches").glob("**/*.sp"))
            if path.relative_to(ROOT).as_posix() not in model.SEGMENTS.values()]


@pytest.mark.parametrize("name", ["high", "low"])
def test_segment_seed_and_light_are_held_out(name):
    deck = model.SEGMENTS[name]
    seed = f"{model.seed_of(deck):04x}"
    currents = {f"{value:.4e}" for value in model.photocurrents(deck)}
    for path in other_decks() + sorted((ROOT / "measure").glob("*.py")):
        assert seed not in path.read_text().lower(), f"{path} uses the seed of {deck}"
    for path in other_decks():
        for line in path.read_text().splitlines():
            words = line.split()
            if len(words) == 4 and words[0].lower().startswith("iphoto") and not words[3].startswith("{"):
                assert f"{model.spice_number(words[3]):.4e}" not in currents, f"{path}: {line}"
    other = "low" if name == "high" else "high"
    assert model.seed_of(deck) != model.seed_of(model.SEGMENTS[other])


def test_deck_without_a_steady_range_fails(tmp_path, monkeypatch):
    deck = tmp_path / "benches" / "short.sp"
    deck.parent.mkdir()
    deck.write_text("short\nvrange range_src 0 pwl(0 0 1u {vdd})\n.end\n")
    monkeypatch.setattr(model, "ROOT", tmp_path)
    with pytest.raises(MeasureError, match="range_high steady"):
        model.range_of("benches/short.sp")


def test_deck_missing_a_photocurrent_fails(tmp_path, monkeypatch):
    deck = tmp_path / "benches" / "short.sp"
    deck.parent.mkdir()
    deck.write_text("short\n" + "\n".join(f"iphoto{i} diode{i} 0 1n" for i in range(15)) + "\n.end\n")
    monkeypatch.setattr(model, "ROOT", tmp_path)
    with pytest.raises(MeasureError, match="each of the 16"):
        model.photocurrents("benches/short.sp")


# Logic through d_cosim

def checkout_with_capitals(tmp_path):
    """The decks, levels and a stand-in logic file under a folder whose name has capitals."""
    root = tmp_path / "Checkout"
    for folder in ("spice", "benches"):
        shutil.copytree(ROOT / folder, root / folder)
    logic = root / "build" / "logic" / "lucentblock_logic.vvp"
    logic.parent.mkdir(parents=True)
    logic.write_text("#! vvp\n")
    corner = root / "build" / "Corner"
    corner.mkdir()
    for name in ("header.spice", "cells.spice"):
        (corner / name).write_text("* stand-in\n")
    return root, logic, corner


@pytest.mark.parametrize("name", ["high", "low"])
def test_logic_reaches_ngspice_by_a_lowercase_link(tmp_path, monkeypatch, name):
    root, logic, corner = checkout_with_capitals(tmp_path)
    monkeypatch.setattr(model, "ROOT", root)
    folder = model.prepare(root / "Run" / f"segment_{name}", model.SEGMENTS[name],
                           corner / "header.spice", corner / "cells.spice")
    # ngspice lowers the case of every line, so read the deck as it does
    deck = (folder / "run.sp").read_text().lower()
    paths = re.findall(r'sim_args\s*=\s*\[\s*"([^"]+)"', deck)
    assert paths == ["./cosim0.vvp"]
    assert (folder / paths[0]).resolve() == logic.resolve()


def test_logic_that_is_not_built_fails(tmp_path, monkeypatch):
    root, logic, corner = checkout_with_capitals(tmp_path)
    logic.unlink()
    monkeypatch.setattr(model, "ROOT", root)
    with pytest.raises(MeasureError, match="no logic"):
        model.prepare(root / "Run" / "segment_high", model.SEGMENTS["high"],
                      corner / "header.spice", corner / "cells.spice")


# Parameter files

def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "parameters.txt"
    modelfile.write(path, {"GAIN_LOW": 0.1238, "NOISE_ON": 0}, ["test"])
    assert modelfile.read(path) == {"GAIN_LOW": 0.1238, "NOISE_ON": 0.0}
    text = modelfile.defparams(modelfile.read(path), "u_model", ROOT / modelfile.MODEL)
    assert "defparam u_model.GAIN_LOW = 0.1238;" in text


@pytest.mark.parametrize("text", ["GAIN_LOW\n", "GAIN_LOW 0.1 2\n", "gain_low 0.1\n", "GAIN_LOW abc\n",
                                  "GAIN_LOW nan\n", "GAIN_LOW 0.1\nGAIN_LOW 0.2\n"])
def test_garbled_parameter_files_fail(tmp_path, text):
    path = tmp_path / "parameters.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        modelfile.read(path)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no model parameter file"):
        modelfile.read(tmp_path / "absent.txt")


def test_unknown_parameter_is_refused():
    with pytest.raises(MeasureError, match="declares no parameter"):
        modelfile.defparams({"GAIN_MIDDLE": 0.1}, "u_model", ROOT / modelfile.MODEL)


# The bench outside sign-off

def test_bench_without_its_corner_fails():
    done = subprocess.run(["python3", "-m", "measure.model", "--folder", "", "--header", "", "--netlist", ""],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""
