"""A synthetic 32x32 scene through the sequencer and the real-number model, rebuilt by OMP."""

import math
import shutil
import subprocess
import sys
import time
import warnings
from pathlib import Path

import numpy as np

from measure import modelfile, patterns
from measure.cli import MeasureError, Parser, figure, run

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "lucentblock_model.sv"
HARNESS = ROOT / "model" / "scene_harness.sv"

SIDE = 32
BLOCK = 4
PIXELS = BLOCK * BLOCK
MEASUREMENTS = 8

SCENE_SEED = 20260
LFSR_SEED = 0xACE1
INTEGRATE = 32
FULL_SCALE = 0.4
GAIN = 1 / 16
SPARSITY = 3

# The brightest pixel's line falls this much below its reset level by the last signal sample
DROP = 0.38

# Without a parameter file we take 40 mV/fC (a 20 fF junction and a follower gain near 0.8)
# and say so in the summary.
NOMINAL_CONVERSION = 0.04

PNG_LIMIT = 100_000


# Scene

def scene(seed=SCENE_SEED):
    """Brightness 0..1 of a lit bowel wall: lamp falloff, a dark lumen, the edge of a fold,
    three polyps and a glint."""
    rng = np.random.default_rng(seed)
    v, u = np.mgrid[-1:1:SIDE * 1j, -1:1:SIDE * 1j]

    centre = rng.uniform(-0.2, 0.2, 2)
    image = 1.0 - 0.3 * ((u - centre[0]) ** 2 + (v - centre[1]) ** 2)

    lumen = rng.uniform(-0.4, 0.4, 2)
    image *= 1.0 - 0.85 * np.exp(-((u - lumen[0]) ** 2 + (v - lumen[1]) ** 2) / (2 * 0.22 ** 2))

    # fold: the far side of an arc sits in shadow, with a one-pixel edge
    angle = rng.uniform(0, 2 * math.pi)
    radius = rng.uniform(1.2, 1.8)
    fold = (radius + rng.uniform(-0.5, 0.5)) * np.array([math.cos(angle), math.sin(angle)])
    distance = radius - np.hypot(u - fold[0], v - fold[1])
    image *= 1.0 - 0.4 / (1.0 + np.exp(-distance / 0.05))

    for _ in range(3):
        where = rng.uniform(-0.8, 0.8, 2)
        width = rng.uniform(0.08, 0.16)
        image += rng.uniform(0.15, 0.3) * np.exp(-((u - where[0]) ** 2 + (v - where[1]) ** 2) / (2 * width ** 2))

    glint = rng.uniform(-0.6, 0.6, 2)
    image += 0.5 * np.exp(-((u - glint[0]) ** 2 + (v - glint[1]) ** 2) / (2 * 0.05 ** 2))

    image = np.clip(image, 0.0, None)
    return image / image.max()


def blocks(image):
    """Blocks in raster order, each as sixteen pixels in row-major order (pixel i = row i // 4)."""
    count = image.shape[0] // BLOCK
    return image.reshape(count, BLOCK, count, BLOCK).transpose(0, 2, 1, 3).reshape(-1, PIXELS)


def assemble(vectors):
    count = int(round(math.sqrt(len(vectors))))
    if count * count != len(vectors):
        raise MeasureError(f"{len(vectors)} blocks do not tile a square")
    return np.asarray(vectors).reshape(count, count, BLOCK, BLOCK).transpose(0, 2, 1, 3).reshape(count * BLOCK, -1)


# Measurement and reconstruction

def phi(seed=LFSR_SEED):
    return np.array([[(word >> bit) & 1 for bit in range(PIXELS)] for word in patterns.rows(seed, MEASUREMENTS)], float)


def dct_basis():
    """Columns are the orthonormal 2-D DCT-II atoms of a 4x4 block, row-major like the pixels."""
    n = np.arange(BLOCK)
    one = np.sqrt(2 / BLOCK) * np.cos(np.pi * (2 * n[None, :] + 1) * n[:, None] / (2 * BLOCK))
    one[0] /= np.sqrt(2)
    return np.kron(one, one).T


def reconstruct(measured, matrix, basis, sparsity=SPARSITY):
    """Pixels of one block from its measurements, with `sparsity` atoms of `basis`."""
    from sklearn.linear_model import OrthogonalMatchingPursuit

    dictionary = matrix @ basis
    norms = np.linalg.norm(dictionary, axis=0)
    norms = np.where(norms > 0, norms, 1.0)

    # OMP picks atoms by correlation, so every column must have unit norm. A block that fewer
    # atoms fit exactly stops OMP early with a warning, which is silenced.
    solver = OrthogonalMatchingPursuit(n_nonzero_coefs=sparsity, fit_intercept=False)
    with warnings.catch_warnings():
        warnings.filterwarnings("ignore", "Orthogonal matching pursuit ended prematurely", RuntimeWarning)
        solver.fit(dictionary / norms, np.asarray(measured, float))
    return basis @ (solver.coef_ / norms)


def psnr(truth, estimate, peak):
    error = np.mean((np.asarray(truth) - np.asarray(estimate)) ** 2)
    if error == 0:
        raise MeasureError("the reconstruction is exact, so the PSNR is infinite")
    return 10 * math.log10(peak ** 2 / error)


# Harness

class Frame:
    def __init__(self, number):
        self.number = number
        self.reset_at = None
        self.passes = ([], [])


def parse(text, expected):
    """Frames of the harness output, checked for count, order and sixteen pairs each."""
    frames = {}
    count = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "error":
                raise MeasureError(f"harness: {line.strip()}")
            if words[0] == "blocks" and len(words) == 2:
                count = int(words[1])
            elif words[0] == "reset" and len(words) == 3:
                frames.setdefault(int(words[1]), Frame(int(words[1]))).reset_at = float(words[2])
            elif words[0] == "measurement" and len(words) == 6 + PIXELS:
                block, pass_number, index = (int(word) for word in words[1:4])
                values = [float(word) for word in words[4:]]
                if pass_number not in (0, 1):
                    raise ValueError
                frame = frames.setdefault(block, Frame(block))
                if index != len(frame.passes[pass_number]) or (pass_number == 0 and frame.passes[1]):
                    raise MeasureError(f"harness line {number}: measurement out of order: {line.strip()}")
                frame.passes[pass_number].append(values)
            else:
                raise ValueError
        except ValueError:
            raise MeasureError(f"harness line {number} not understood: {line.strip()!r}") from None

    if count is None:
        raise MeasureError("the harness stopped before its last block")
    if count != expected or sorted(frames) != list(range(expected)):
        raise MeasureError(f"the harness ran {count} blocks ({len(frames)} printed), not {expected}")
    for frame in frames.values():
        if frame.reset_at is None:
            raise MeasureError(f"block {frame.number} has no pixel reset")
        for pass_number, items in enumerate(frame.passes):
            if len(items) != MEASUREMENTS:
                raise MeasureError(f"block {frame.number} has {len(items)} measurements in pass {pass_number}, not {MEASUREMENTS}")
    return [frames[number] for number in range(expected)]


def pairs(frame):
    """Correlated pairs (V), the pixel swings of each pair (V), the pair span and the time
    from the pixel reset to the last signal sample (ns)."""
    reset, signal = (np.array(items) for items in frame.passes)
    spans = signal[:, 0] - reset[:, 0]
    if np.ptp(spans) > 1e-3:
        raise MeasureError(f"block {frame.number}: the pairs span unequal times")
    return reset[:, 1] - signal[:, 1], reset[:, 2:] - signal[:, 2:], spans[0], signal[-1, 0] - frame.reset_at


def worst(frames, matrix, gain, reset_level):
    """Largest error of a pair against gain times Phi times its swings, and largest line drop
    below the reset level at a signal sample (V)."""
    error = drop = 0.0
    for frame in frames:
        measured, swings, _, _ = pairs(frame)
        error = max(error, np.max(np.abs(measured - gain * np.sum(matrix * swings, axis=1))))
        drop = max(drop, reset_level - np.min(np.array(frame.passes[1])[:, 2:]))
    return error, drop


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise MeasureError(f"{name} is not installed")
    return path


def simulate(currents, folder, values, seed=LFSR_SEED, integrate=INTEGRATE):
    """Harness output for one frame per row of `currents` (A), one Icarus run for all."""
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "scene_parameters.svh").write_text(modelfile.defparams(values, "u_model", MODEL))
    (folder / "currents.txt").write_text("".join(" ".join(f"{value:.9e}" for value in row) + "\n" for row in currents))

    sources = [HARNESS, MODEL, *sorted((ROOT / "rtl").glob("*.sv"))]
    executable = folder / "scene.vvp"
    build = subprocess.run([tool("iverilog"), "-g2012", "-I", str(folder), "-s", "scene_harness",
                            "-o", str(executable), *map(str, sources)], capture_output=True, text=True)
    if build.returncode != 0:
        raise MeasureError(f"iverilog failed: {(build.stderr or build.stdout).strip().splitlines()[0]}")

    done = subprocess.run([tool("vvp"), "-n", str(executable), "+currents=currents.txt", f"+seed={seed}", "+range=1",
                           f"+integrate={integrate}"], cwd=folder, capture_output=True, text=True, timeout=900)
    (folder / "harness.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        reason = (done.stderr or done.stdout).strip().splitlines() or [""]
        raise MeasureError(f"vvp exited with {done.returncode}: {reason[0]}")
    return parse(done.stdout, len(currents))


# Run

def parameters(path):
    """Model parameter values, with where the conversion came from."""
    values = modelfile.read(path) if path is not None else {}
    if values.get("CONVERSION", 0.0) > 0:
        # the bench's file is noiseless for its comparison; the scene samples the noise it took
        if "NOISE_HIGH" in values:
            values["NOISE_ON"] = 1
        return values, "model"
    values["CONVERSION"] = NOMINAL_CONVERSION
    return values, "nominal"


def peak_current(values, lasting):
    """Photocurrent (A) that takes a line down by DROP in `lasting` ns."""
    linear, square = values["CONVERSION"], values.get("CONVERSION_SQUARE", 0.0)
    charge = DROP / linear if square == 0 else (-linear + math.sqrt(linear ** 2 + 4 * square * DROP)) / (2 * square)
    if not charge > 0:
        raise MeasureError("the model's conversion gives no charge for a full-scale line")
    return charge / lasting * 1e-6


def picture(path, truth, estimate, result):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    top = 1e3 * truth.max()
    chart, axes = pyplot.subplots(1, 2, figsize=(6.0, 3.2), dpi=100)
    for axis, image, title in zip(axes, (truth, estimate), ("Scene", "OMP reconstruction")):
        axis.imshow(1e3 * image, cmap="gray", vmin=0, vmax=top, interpolation="nearest")
        axis.set_title(title)
        axis.set_xticks([])
        axis.set_yticks([])
    chart.suptitle(f"Real-number model (make scene): swing 0 to {top:.0f} mV, PSNR {result:.2f} dB", fontsize=10)
    chart.tight_layout()
    chart.savefig(path)
    pyplot.close(chart)
    if path.stat().st_size > PNG_LIMIT:
        raise MeasureError(f"{path} is {path.stat().st_size} bytes, over {PNG_LIMIT}")


def parser():
    result = Parser(prog="python3 -m measure.scene", description="Run a 32x32 scene through the model and rebuild it.")
    result.add_argument("--out", required=True, type=Path, help="folder for the pictures, summary and harness files")
    result.add_argument("--parameters", type=Path, help="model parameter file; the model's defaults without it")
    return result


def measure(args):
    began = time.monotonic()
    values, conversion = parameters(args.parameters)
    gain = values.get("GAIN_HIGH", GAIN)
    if not gain > 0:
        raise MeasureError(f"GAIN_HIGH {gain} is not positive")

    # A dark block gives the frame's timing
    dark, = simulate(np.zeros((1, PIXELS)), args.out / "timing", values)
    _, _, span, lasting = pairs(dark)
    brightest = peak_current(values, lasting)

    image = scene()
    frames = simulate(brightest * blocks(image), args.out / "harness", values)

    matrix, basis = phi(), dct_basis()
    truth, estimate = [], []
    for frame in frames:
        measured, swings, _, _ = pairs(frame)
        truth.append(swings.mean(axis=0))
        estimate.append(reconstruct(measured / gain, matrix, basis))

    # The dark block's lines stay at their reset level
    reset_level = np.max(np.array(dark.passes[0])[:, 2:])
    deviation, drop = worst(frames, matrix, gain, reset_level)
    if drop > FULL_SCALE:
        raise MeasureError(f"a line fell {1e3 * drop:.1f} mV, beyond the {1e3 * FULL_SCALE:.0f} mV full scale")

    truth, estimate = assemble(truth), assemble(estimate)
    result = psnr(truth, estimate, FULL_SCALE)

    args.out.mkdir(parents=True, exist_ok=True)
    picture(args.out / "scene.png", truth, estimate, result)
    source = str(args.parameters) if args.parameters is not None else "the model's defaults"
    summary = [
        f"model parameters           {source}",
        f"conversion                 {1e3 * values['CONVERSION']:.1f} mV/fC ({conversion})",
        f"scene                      {SIDE}x{SIDE}, numpy default_rng({SCENE_SEED})",
        f"range                      high, gain {gain:.6g}, full scale {1e3 * FULL_SCALE:.0f} mV",
        f"LFSR seed                  0x{LFSR_SEED:04X} for every block",
        f"measurements               {MEASUREMENTS} of {PIXELS} pixels per block, {len(frames)} blocks",
        f"pair span                  {span:.1f} ns ({INTEGRATE} clocks in INTEGRATE)",
        f"brightest photocurrent     {1e9 * brightest:.4f} nA",
        f"largest swing              {1e3 * truth.max():.2f} mV (line drop {1e3 * drop:.2f} mV)",
        f"pairs against the lines    {1e3 * deviation:.4f} mV worst",
        f"basis                      2-D DCT of the 4x4 block, OMP with {SPARSITY} atoms",
        f"PSNR, peak {1e3 * FULL_SCALE:.0f} mV           {result:.2f} dB",
        f"run time                   {time.monotonic() - began:.0f} s",
    ]
    (args.out / "summary.txt").write_text("\n".join(summary) + "\n")
    return [figure("psnr_db", result, 2)]


if __name__ == "__main__":
    sys.exit(run("measure.scene", parser(), measure))
