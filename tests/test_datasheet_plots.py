"""Tests of the datasheet plot script on made-up run folders."""

import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import ENVIRONMENT, ROOT
from test_measure_inl import GAIN, bow
from test_measure_inl import build as build_inl
from test_measure_settle import build as build_settle
from test_measure_wake import FAST, SLOW, wake_and_resume

sys.path.insert(0, str(ROOT / "doc" / "plots"))
import plots  # noqa: E402

SCRIPT = ROOT / "doc" / "plots" / "plots.py"
PNGS = ["transfer.png", "inl.png", "settle.png", "wake.png", "noise.png"]
CELLS_EXTRACTED = ("* The cells of bench x\n* caparray, extracted by Magic\n* ota, extracted by Magic\n"
                   "* bias, extracted by Magic\n* branch, extracted by Magic\n* feedback, extracted by Magic\n"
                   "* reference, extracted by Magic\n* pixel\n* phases\n")
INL_LEVELS = {1: -0.6e-3, 0: 0.3e-3}
SETTLE_ERRORS = {1: [0.2e-3, -0.45e-3], 0: [0.1e-3, 0.3e-3]}


SAMPLING = 150.0


def noise_post(terms_5us, terms_1ms, reset, sampling=SAMPLING):
    """post.log lines of measure.noise for chosen terms, with pairs that add up."""
    lines = ["cf_ff = 843.29", "cp_ff = 476.99"]
    pairs = {}
    for label, terms in [("5us", terms_5us), ("1ms", terms_1ms)]:
        pairs[label] = float(np.sqrt(sum(value ** 2 for value in terms.values()) + reset ** 2 + sampling ** 2))
        lines += [f"{key}_{label}_uv = {value:.2f}" for key, value in terms.items()]
        lines += [f"pair_{label}_uv = {pairs[label]:.2f}", f"dark_{label}_uv = 500.00"]
    lines += [f"reset_uv = {reset:.2f}", f"sampling_uv = {sampling:.2f}", f"noise_uv = {max(pairs.values()):.2f}",
              "note: noise_uv is an estimate"]
    return "\n".join(lines) + "\n"


TERMS_SMALL = {"sampled": 100.0, "held": 90.0, "vref": 60.0, "bias": 50.0}
TERMS_LARGE = {"sampled": 110.0, "held": 95.0, "vref": 61.0, "bias": 52.0}


def run_folder(base, bench, case, temp=27, range_high=None, corner="tt", cells=CELLS_EXTRACTED, post=None, raw=None):
    folder = base / bench / "spec" / bench / case
    folder.mkdir(parents=True)
    deck = [f"* run at {corner}, 1.8 V, {temp} C", ".param vdd=1.8"]
    if range_high is not None:
        deck.append(f".param range_high={range_high}")
    (folder / "run.sp").write_text("\n".join(deck) + "\n.include cells.spice\n")
    (folder / "cells.spice").write_text(cells)
    if post is not None:
        (folder / "post.log").write_text(post)
    if raw is not None:
        shutil.copy(raw, folder / f"{bench}.raw")
    return folder


def post_of(measure, module, raw, *arguments):
    result = measure(module, raw, *arguments)
    assert result.returncode == 0, result.stderr
    return result.stdout


@pytest.fixture
def runs(tmp_path, spice, measure):
    """A complete set of run folders whose post.log comes from the project's post scripts."""
    base = tmp_path / "runs"
    for range_high, inl in INL_LEVELS.items():
        x, residual = bow(18, inl)
        raw = build_inl(spice, x, GAIN[range_high] * x + 1e-3 + residual, name=f"inl{range_high}")
        run_folder(base, "inl", f"tt_range_high_{range_high}", range_high=range_high, raw=raw,
                   post=post_of(measure, "inl", raw, "--range", range_high))
    for range_high, errors in SETTLE_ERRORS.items():
        raw = build_settle(spice, errors, name=f"settle{range_high}")
        run_folder(base, "settle", f"tt_range_high_{range_high}_temp_27.0", range_high=range_high, raw=raw,
                   post=post_of(measure, "settle", raw))
    bench, _ = wake_and_resume(spice, SLOW, FAST)
    raw = bench.raw()
    run_folder(base, "wake", "tt", raw=raw, post=post_of(measure, "wake", raw))
    for range_high in (0, 1):
        for temp in (27, 70):
            run_folder(base, "noise", f"tt_range_high_{range_high}_temp_{temp}", temp=temp, range_high=range_high,
                       post=noise_post(TERMS_SMALL, TERMS_LARGE, 80.0 + temp))
    return base


def draw(runs, out):
    out.mkdir(exist_ok=True)
    done = subprocess.run([sys.executable, str(SCRIPT), str(runs), str(out)], cwd=ROOT, env=ENVIRONMENT,
                          capture_output=True, text=True, timeout=300)
    return done


def assert_failed(done, out):
    assert done.returncode != 0
    assert len(done.stderr.strip().splitlines()) == 1, done.stderr
    assert not any(out.iterdir())


# Known answers

@pytest.mark.parametrize("inl", [0.5e-3, -0.5e-3], ids=["bow_up", "bow_down"])
def test_best_line_known_bow(inl):
    x, residual = bow(20, inl)
    gain, offset, found = plots.best_line(x, 0.125 * x + 0.02 + residual)
    assert gain == pytest.approx(0.125, rel=1e-9)
    assert offset == pytest.approx(0.02, abs=1e-9)
    assert found == pytest.approx(residual, abs=1e-9)


@pytest.mark.parametrize("range_high", [1, 0], ids=["high", "low"])
def test_transfer_curve_of_a_raw(spice, range_high):
    x, residual = bow(18, INL_LEVELS[range_high])
    raw = build_inl(spice, x, GAIN[range_high] * x + 1e-3 + residual)
    swing, held, change = plots.transfer_curve(raw)
    gain, _, found = plots.best_line(swing, change)
    assert gain == pytest.approx(GAIN[range_high], rel=1e-3)
    assert found == pytest.approx(residual, abs=2e-6)
    assert held == pytest.approx(0.95 - change, abs=1e-6)


def test_settling_of_a_raw(spice):
    raw = build_settle(spice, [0.2e-3, -0.6e-3])
    since, _, error, worst = plots.settling(raw)
    assert worst == pytest.approx(0.6e-3, abs=2e-6)
    assert np.interp(125e-9, since, error) == pytest.approx(-0.6e-3, abs=2e-6)


@pytest.mark.parametrize("order", ["slow_first", "slow_last"])
def test_wake_events_of_a_raw(spice, order):
    first, second = (SLOW, FAST) if order == "slow_first" else (FAST, SLOW)
    bench, times = wake_and_resume(spice, first, second)
    _, _, events = plots.wake_events(bench.raw())
    assert [woken - release for release, _, woken in events] == pytest.approx(times, abs=1e-12)
    # the first transfer rises 375 ns after the first release and 500 ns after the second
    assert [valid - release for release, valid, _ in events] == pytest.approx([562.5e-9, 687.5e-9], abs=1e-12)


@pytest.mark.parametrize("order", ["5us_larger", "1ms_larger"])
def test_noise_terms_follow_the_larger_pair(tmp_path, order):
    first, second = (TERMS_LARGE, TERMS_SMALL) if order == "5us_larger" else (TERMS_SMALL, TERMS_LARGE)
    path = tmp_path / "post.log"
    path.write_text(noise_post(first, second, 70.0))
    terms, total, label = plots.noise_terms(plots.read_figures(path), path)
    assert label == ("5us" if order == "5us_larger" else "1ms")
    assert terms == pytest.approx({**TERMS_LARGE, "reset": 70.0, "sampling": SAMPLING}, abs=0.01)
    assert total == pytest.approx(np.sqrt(sum(v ** 2 for v in TERMS_LARGE.values()) + 70.0 ** 2 + SAMPLING ** 2),
                                  abs=0.01)


def test_run_reads_corner_range_and_source(tmp_path):
    folder = run_folder(tmp_path, "noise", "case", temp=70, range_high=0, post="noise_uv = 1\n")
    run = plots.Run(folder)
    assert (run.corner, run.vdd, run.temp, run.range_high) == ("tt", 1.8, 70.0, 0)
    assert run.source == "six drawn cells extracted, pixels, line sinks and phases schematic"
    assert run.where() == "tt (1.8 V, 70 C), low range"


# The whole script

def test_script_draws_every_plot(runs, tmp_path):
    out = tmp_path / "doc"
    done = draw(runs, out)
    assert done.returncode == 0, done.stderr
    assert sorted(path.name for path in out.iterdir()) == sorted(PNGS)
    for line in done.stdout.splitlines():
        assert "six drawn cells extracted" in line
    assert all((out / name).stat().st_size < 60_000 for name in PNGS)


def test_missing_raw_fails(runs, tmp_path):
    (runs / "settle" / "spec" / "settle" / "tt_range_high_1_temp_27.0" / "settle.raw").unlink()
    out = tmp_path / "doc"
    assert_failed(draw(runs, out), out)


def test_missing_vector_fails(runs, tmp_path, spice):
    x, residual = bow(18, 0.3e-3)
    raw = build_inl(spice, x, GAIN[0] * x + residual, name="no_phi1e", omit=("phi1e",))
    shutil.copy(raw, runs / "inl" / "spec" / "inl" / "tt_range_high_0" / "inl.raw")
    out = tmp_path / "doc"
    done = draw(runs, out)
    assert_failed(done, out)
    assert "phi1e" in done.stderr


def test_truncated_raw_fails(runs, tmp_path):
    path = runs / "wake" / "spec" / "wake" / "tt" / "wake.raw"
    path.write_bytes(path.read_bytes()[:-100])
    out = tmp_path / "doc"
    assert_failed(draw(runs, out), out)


def test_missing_noise_run_fails(runs, tmp_path):
    shutil.rmtree(runs / "noise" / "spec" / "noise" / "tt_range_high_1_temp_70")
    out = tmp_path / "doc"
    assert_failed(draw(runs, out), out)


def test_post_script_disagreement_fails(runs, tmp_path):
    path = runs / "inl" / "spec" / "inl" / "tt_range_high_1" / "post.log"
    path.write_text(path.read_text().replace("inl_mv = 0.6000", "inl_mv = 1.2000"))
    out = tmp_path / "doc"
    done = draw(runs, out)
    assert_failed(done, out)
    assert "against 1.2000 mV from the post script" in done.stderr


@pytest.mark.parametrize("cell", ["ota", "branch"])
def test_schematic_drawn_cell_fails(runs, tmp_path, cell):
    path = runs / "settle" / "spec" / "settle" / "tt_range_high_0_temp_27.0" / "cells.spice"
    path.write_text(CELLS_EXTRACTED.replace(f"* {cell}, extracted by Magic", f"* {cell}"))
    out = tmp_path / "doc"
    assert_failed(draw(runs, out), out)


def test_other_corner_fails(runs, tmp_path):
    path = runs / "wake" / "spec" / "wake" / "tt" / "run.sp"
    path.write_text(path.read_text().replace("* run at tt,", "* run at ff_hot,"))
    out = tmp_path / "doc"
    assert_failed(draw(runs, out), out)


def test_noise_terms_that_do_not_add_up_fail(tmp_path):
    path = tmp_path / "post.log"
    path.write_text(noise_post(TERMS_SMALL, TERMS_LARGE, 70.0).replace("reset_uv = 70.00", "reset_uv = 140.00"))
    with pytest.raises(plots.PlotError):
        plots.noise_terms(plots.read_figures(path), path)
