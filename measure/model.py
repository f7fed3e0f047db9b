"""Model bench: the model's parameters from short block runs, then the model against the transistors."""

import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from measure import edges, modelfile, rawfile
from measure.cli import MeasureError, Parser, figure, run

ROOT = Path(__file__).resolve().parents[1]
PIXELS = 16
LINES = [f"line{pixel}" for pixel in range(PIXELS)]
SEGMENT_MEASUREMENTS = 6
TRANSFER_MEASUREMENTS = 10
RANGES = (("high", 1), ("low", 0))
SEGMENTS = {name: f"benches/model/segment_{name}.sp" for name, _ in RANGES}

# Each segment's held output must cover at least half of the range's 0.4 V span
SWING_LEAST = 0.2

# Wake: vref within this of its final level, as the settling row's error
WAKE_BAND = 0.5e-3

# Settling: the fast tail is timed between these shares of the step, ahead of the slow
# recovery of vref that the held value already contains
TAIL = (0.10, 0.02)

# Slew rate: steepest average slope over this span of the transfer
SLEW_SPAN = 2e-9


# Decks

def deck_text(deck, header, netlist, parameters=()):
    """The deck with the corner's header and cells after its title, and the project's includes inlined."""
    lines = expand(ROOT / deck)
    return "\n".join([lines[0], f".include {header}", f".include {netlist}",
                      *[f".param {name}={value}" for name, value in parameters], *lines[1:]]) + "\n"


def expand(path):
    if not path.is_file():
        raise MeasureError(f"no deck or level at {path}")
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and not words[1].startswith("/"):
            lines += expand(ROOT / words[1])
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return lines


# ngspice lowers the case of the whole deck, sim_args included, so a logic file named by its
# absolute path is lost in a checkout under a folder with capitals. We link each one into the
# run folder under a lowercase name instead.
SIM_ARGS = re.compile(r'(sim_args\s*=\s*\[\s*")([^"]+)(")', re.IGNORECASE)


def link_cosim(text, folder):
    """The deck with each co-simulated file linked into `folder` and named from there."""
    links = []

    def link(match):
        target = Path(match.group(2))
        if not target.is_absolute():
            target = ROOT / target
        if not target.is_file():
            raise MeasureError(f"no logic at {target}; build it first (make logic)")
        place = folder / f"cosim{len(links)}{target.suffix.lower()}"
        place.unlink(missing_ok=True)
        place.symlink_to(target)
        links.append(place)
        return f"{match.group(1)}./{place.name}{match.group(3)}"

    return SIM_ARGS.sub(link, text)


def prepare(folder, deck, header, netlist, parameters=()):
    """Write the run folder of one deck: its .spiceinit, run.sp and links."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "run.sp").write_text(link_cosim(deck_text(deck, header, netlist, parameters), folder))
    return folder


def simulate(folder, deck, header, netlist, parameters=()):
    """Run one deck in `folder` with one thread; a failed run or a missing raw file stops the bench."""
    prepare(folder, deck, header, netlist, parameters)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise MeasureError(f"ngspice failed on {deck} (exit {done.returncode}); see {folder / 'run.log'}")
    return folder


def deck_parameter(deck, name):
    """A value of the deck's .param lines, with its SPICE suffix."""
    for line in (ROOT / deck).read_text().splitlines():
        if line.lower().startswith(".param"):
            match = re.search(rf"\b{name}=([0-9.eE+-]+)([a-zA-Z]*)", line)
            if match:
                return spice_number(match.group(1) + match.group(2))
    raise MeasureError(f"{deck} has no .param {name}")


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def spice_number(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([fpnum]?)", text.strip().lower())
    if not match:
        raise MeasureError(f"{text!r} is not a number this bench reads")
    try:
        return float(match.group(1)) * SUFFIX[match.group(2)]
    except ValueError:
        raise MeasureError(f"{text!r} is not a number this bench reads") from None


def photocurrents(deck):
    """The sixteen iphoto sources of a deck, in A."""
    values = {}
    for line in (ROOT / deck).read_text().splitlines():
        match = re.match(r"^iphoto(\d+)\s+diode(\d+)\s+0\s+(\S+)\s*$", line)
        if match:
            values[int(match.group(1))] = spice_number(match.group(3))
    if sorted(values) != list(range(PIXELS)):
        raise MeasureError(f"{deck} does not give one photocurrent to each of the {PIXELS} pixels")
    return [values[pixel] for pixel in range(PIXELS)]


def seed_of(deck):
    """The seed that the deck's vseed sources hold, bit by bit."""
    bits = {}
    for line in (ROOT / deck).read_text().splitlines():
        match = re.match(r"^vseed(\d+)\s+seed\d+_src\s+0\s+(\S+)\s*$", line)
        if match:
            bits[int(match.group(1))] = match.group(2) == "{vdd}"
    if sorted(bits) != list(range(16)):
        raise MeasureError(f"{deck} does not hold all sixteen seed bits steady")
    return sum(1 << bit for bit, high in bits.items() if high)


def range_of(deck):
    """The range that the deck's vrange source holds: 1 for high, 0 for low."""
    levels = []
    for line in (ROOT / deck).read_text().splitlines():
        match = re.match(r"^vrange\s+range_src\s+0\s+(\S+)\s*$", line)
        if match:
            levels.append(match.group(1))
    if len(levels) != 1 or levels[0] not in ("{vdd}", "0"):
        raise MeasureError(f"{deck} does not hold range_high steady at {{vdd}} or 0")
    return 1 if levels[0] == "{vdd}" else 0


# Fits

def least_squares(columns, values):
    matrix = np.column_stack(columns)
    solution, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    return solution, float(np.max(np.abs(matrix @ solution - values)))


class Transfer:
    """One range's transfer run: lines, vref and vout at each measurement, and the last step."""

    def __init__(self, raw, high):
        names = ["vout", "valid", "phi1e", "vref", "transfer", *LINES]
        time, vectors = rawfile.read(raw, names)
        valid_falls = edges.falling(time, vectors["valid"])
        sample_falls = edges.falling(time, vectors["phi1e"])
        transfer_rises = edges.rising(time, vectors["transfer"])
        if len(valid_falls) != TRANSFER_MEASUREMENTS:
            raise MeasureError(f"{raw}: {len(valid_falls)} measurements, not {TRANSFER_MEASUREMENTS}")
        self.high = high
        self.samples = []
        self.lines = []
        self.vref = []
        self.vout = []
        for fall in valid_falls:
            sample = edges.last_before(sample_falls, fall)
            if sample is None:
                raise MeasureError(f"{raw}: valid falls at {edges.ns(fall)} with no phi1e fall before it")
            self.samples.append(sample)
            self.lines.append(float(np.mean(edges.line_levels(time, vectors, LINES, sample_falls, fall))))
            self.vref.append(edges.value_at(time, vectors["vref"], sample - edges.LINE_LEAD))
            self.vout.append(edges.value_at(time, vectors["vout"], fall))
        # the step: the last selected measurement, the largest
        last = edges.last_before(transfer_rises, valid_falls[-2])
        if last is None:
            raise MeasureError(f"{raw}: no transfer before the last selected measurement")
        self.sample_level = edges.value_at(time, vectors["vout"], last - 5e-9)
        self.tau, self.slew = settling(time, vectors["vout"], last, valid_falls[-2])


def settling(time, vout, begin, end):
    """Time constant of the fast tail and the slew rate of one transfer step."""
    start = edges.value_at(time, vout, begin)
    final = edges.value_at(time, vout, end)
    step = final - start
    if abs(step) < 0.05:
        raise MeasureError(f"the settling step is only {step * 1e3:.1f} mV")
    grid = np.arange(begin, end, 0.05e-9)
    wave = np.interp(grid, time, vout)
    error = np.abs(wave - final)

    # the final level is read as valid falls, so a tail must be over well before that
    instants = []
    for share in TAIL:
        outside = np.flatnonzero(error > share * abs(step))
        if len(outside) == 0 or grid[outside[-1]] > begin + 0.5 * (end - begin):
            raise MeasureError(f"the step never settles within {share:.0%} in the first half of the transfer")
        instants.append(grid[outside[-1] + 1])
    tau = (instants[1] - instants[0]) / math.log(TAIL[0] / TAIL[1])
    if tau <= 0:
        raise MeasureError("the settling tail runs backwards")

    span = int(round(SLEW_SPAN / 0.05e-9))
    slope = np.abs(wave[span:] - wave[:-span]) / SLEW_SPAN
    return tau, float(np.max(slope))


def fit_pixel(transfers, photo, reset_end):
    """Line level against charge taken off the diode, both ranges' runs together.

    The empty measurements load no line, so only the eight selected ones count. A line lags its
    diode by the follower's time constant, which shows as a term in the photocurrent.
    """
    charge, level, current = [], [], []
    for transfer in transfers:
        for sample, line in zip(transfer.samples[1:-1], transfer.lines[1:-1]):
            charge.append(photo[transfer.high] * (sample - reset_end) * 1e15)
            level.append(line)
            current.append(photo[transfer.high] * 1e9)
    charge = np.array(charge)
    current = np.array(current)
    (reset, conversion, square, lag), residual = least_squares(
        [np.ones_like(charge), -charge, -charge ** 2, current], np.array(level))
    return {"LINE_RESET": reset, "CONVERSION": conversion, "CONVERSION_SQUARE": square,
            "LINE_LAG": lag / conversion * 1e3}, residual


def fit_held(transfer, vref):
    """V0 and the unselected lines' leak from the two empty measurements; pedestal, gain and
    polynomial from the eight selected ones between them.

    The nonlinearity is taken branch by branch, as a polynomial in each line's distance d from
    vref, because the switches' charge follows their own line: with half the branches selected
    a polynomial in the summed charge missed by up to 0.8 mV at ff_hot. With every line equal,
    as here, the two forms fit alike.
    """
    empty = PIXELS * (np.array([transfer.lines[0], transfer.lines[-1]]) - vref)
    if abs(empty[1] - empty[0]) < 0.5:
        raise MeasureError("the lines move too little between the empty measurements to give the leak")
    unselected = (transfer.vout[-1] - transfer.vout[0]) / (empty[1] - empty[0])
    v0 = transfer.vout[0] - unselected * empty[0]
    distance = np.array(transfer.lines[1:-1]) - vref
    y = np.array(transfer.vout[1:-1]) - v0
    columns = [PIXELS * distance ** power for power in range(4)]
    (pedestal, gain, square, cube), residual = least_squares(columns, y)
    return {"V0": v0, "UNSELECTED": unselected, "PEDESTAL": pedestal, "GAIN": gain,
            "SQUARE": square, "CUBE": cube}, residual


def fit_wake(raw):
    time, vectors = rawfile.read(raw, ["vref", "bias_en"])
    release = edges.rising(time, vectors["bias_en"])
    if len(release) != 1:
        raise MeasureError(f"{raw}: bias_en rises {len(release)} times, not once")
    release = release[0]
    final = float(vectors["vref"][-1])
    asleep = edges.value_at(time, vectors["vref"], release) - final
    after = time > release
    outside = np.flatnonzero(after & (np.abs(vectors["vref"] - final) > WAKE_BAND))
    if len(outside) == 0:
        raise MeasureError(f"{raw}: vref starts within {WAKE_BAND * 1e3} mV of its final level")
    if time[outside[-1]] > time[-1] - 200e-9:
        raise MeasureError(f"{raw}: vref is still moving 200 ns before the end of the run")
    wake = float(time[outside[-1] + 1] - release)
    tau = wake / math.log(abs(asleep) / WAKE_BAND)
    return asleep, wake, tau


# Noise, from the noise bench's deck and script at this corner

def noise_of_pair(folder, netlist):
    done = subprocess.run([sys.executable, "-m", "measure.noise", str(folder), "--cells", str(netlist)], cwd=ROOT,
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise MeasureError(f"measure.noise failed in {folder}: {done.stderr.strip()}")
    match = re.search(r"^noise_uv = ([0-9.eE+-]+)$", done.stdout, re.MULTILINE)
    if not match:
        raise MeasureError(f"measure.noise printed no noise_uv in {folder}")
    return float(match.group(1)) * 1e-6


# Segment

def transistor_segment(raw):
    time, vectors = rawfile.read(raw, ["vout", "valid"])
    falls = edges.falling(time, vectors["valid"])
    return [(float(fall), edges.value_at(time, vectors["vout"], fall)) for fall in falls]


def model_segment(folder, parameters, deck):
    """The segment's host pins through the sequencer's RTL and the model, in Icarus."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model_parameters.svh").write_text(modelfile.defparams(parameters, "u_model"))
    (folder / "photocurrents.txt").write_text("\n".join(f"{value:.6e}" for value in photocurrents(deck)) + "\n")
    sources = [ROOT / "model" / "segment_harness.sv", modelfile.MODEL, *sorted((ROOT / "rtl").glob("*.sv"))]
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise MeasureError(f"{tool} is not installed")
    compiled = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-s", "segment_harness", "-o",
                               str(folder / "segment.vvp"), *map(str, sources)], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise MeasureError(f"iverilog failed: {compiled.stderr.strip()}")

    pins = [f"+photocurrents={folder / 'photocurrents.txt'}", f"+seed={seed_of(deck):04x}", f"+range={range_of(deck)}"]
    for name, plusarg in (("release", "release"), ("start_rise", "start"), ("start_fall", "start_end"), ("stop", "stop")):
        pins.append(f"+{plusarg}={deck_parameter(deck, name) * 1e9:.3f}")
    done = subprocess.run(["vvp", "-n", str(folder / "segment.vvp"), *pins], capture_output=True, text=True)
    (folder / "model.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "end " not in done.stdout:
        raise MeasureError(f"the model's run failed; see {folder / 'model.log'}")
    held = []
    for line in done.stdout.splitlines():
        words = line.split()
        if words and words[0] == "valid":
            if len(words) != 5:
                raise MeasureError(f"the model's harness printed {line!r}")
            held.append((float(words[1]) * 1e-9, float(words[4])))
    return held


def swing(held, name):
    """How far the held output moves over a segment; a segment that covers too little of its
    range cannot stand for it."""
    levels = [level for _, level in held]
    moved = max(levels) - min(levels)
    if moved < SWING_LEAST:
        raise MeasureError(f"the held output moves only {moved * 1e3:.1f} mV in the {name} range's segment, "
                           f"not the {SWING_LEAST * 1e3:.0f} mV it must cover")
    return moved


def compare(transistors, model):
    """Worst distance of the model's held values from the transistors', measurement by measurement."""
    if len(transistors) != SEGMENT_MEASUREMENTS or len(model) != SEGMENT_MEASUREMENTS:
        raise MeasureError(f"the transistors hold {len(transistors)} values and the model {len(model)}, "
                           f"not {SEGMENT_MEASUREMENTS} each")
    worst = 0.0
    for (time, level), (model_time, model_level) in zip(transistors, model):
        if abs(time - model_time) > 5e-9:
            raise MeasureError(f"valid falls at {edges.ns(time)} in the transistors and {edges.ns(model_time)} in the model")
        worst = max(worst, abs(model_level - level))
    return worst


def segments(folder, parameters):
    """Each range's segment on the model against the transistors' run: worst error and swing."""
    agreement = {}
    for name, high in RANGES:
        deck = SEGMENTS[name]
        if range_of(deck) != high:
            raise MeasureError(f"{deck} does not run the {name} range")
        transistors = transistor_segment(folder / f"segment_{name}" / "segment.raw")
        model = model_segment(folder / f"segment_{name}_model", parameters, deck)
        table = ["k  transistors_v  model_v  difference_mv"]
        for k, ((_, level), (_, model_level)) in enumerate(zip(transistors, model)):
            table.append(f"{k}  {level:.6f}  {model_level:.6f}  {(model_level - level) * 1e3:+.4f}")
        (folder / f"segment_{name}.txt").write_text("\n".join(table) + "\n")
        error = compare(transistors, model)
        agreement[name] = (error, swing(transistors, name))
    return agreement


# Bench

def parser():
    result = Parser(prog="python3 -m measure.model",
                    description="Take the model's parameters from block runs and compare it with the transistors.")
    result.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"), help="run folder ($SIGNOFF_DIR)")
    result.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="corner header ($SIGNOFF_HEADER)")
    result.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="cells ($SIGNOFF_NETLIST)")
    result.add_argument("--no-noise", action="store_true", help="leave the .noise runs out (while working)")
    result.add_argument("--jobs", type=int, default=1,
                        help="ngspice runs at once, one thread each")
    return result


def measure(args):
    for name in ("folder", "header", "netlist"):
        if not getattr(args, name):
            raise MeasureError(f"no {name}: run under signoff or give --{name}")
    folder = Path(args.folder)
    header = Path(args.header)
    netlist = Path(args.netlist)
    for path in (header, netlist):
        if not path.is_file():
            raise MeasureError(f"no file at {path}")
    lines = []

    # Block runs and the transistors' segments: they share nothing until the fits, so they run
    # side by side (--jobs), the segments first as the longest
    transfer_deck = "benches/model/transfer.sp"
    runs = {f"segment_{name}": (deck, []) for name, deck in SEGMENTS.items()}
    runs.update({f"transfer_{name}": (transfer_deck, [("range_high", high)]) for name, high in RANGES})
    if not args.no_noise:
        runs.update({f"noise_{name}": ("benches/noise.sp", [("range_high", high)]) for name, high in RANGES})
    runs["wake"] = ("benches/model/wake.sp", [])
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        started = {name: pool.submit(simulate, folder / name, deck, header, netlist, parameters)
                   for name, (deck, parameters) in runs.items()}
        for job in started.values():
            job.result()

    # gain, pedestal, polynomial, pixel and settling, both ranges
    photo = {}
    transfers = []
    for name, high in RANGES:
        photo[high] = deck_parameter(transfer_deck, "photo_unit") * (1 + high)
        transfers.append(Transfer(folder / f"transfer_{name}" / "transfer.raw", high))
    reset_end = deck_parameter(transfer_deck, "reset_end")
    vref = float(np.mean([transfer.vref[0] for transfer in transfers]))
    parameters, pixel_residual = fit_pixel(transfers, photo, reset_end)
    parameters["VREF"] = vref
    residuals = {"pixel": pixel_residual}
    for transfer in transfers:
        suffix = "HIGH" if transfer.high else "LOW"
        held, residuals[suffix.lower()] = fit_held(transfer, vref)
        for name, value in held.items():
            parameters[f"{name}_{suffix}"] = value
        parameters[f"SAMPLE_{suffix}"] = transfer.sample_level
        parameters[f"TAU_{suffix}"] = transfer.tau * 1e9
        parameters[f"SLEW_{suffix}"] = transfer.slew * 1e-9

    # wake of the bias lines and vref
    asleep, wake, tau_wake = fit_wake(folder / "wake" / "wake.raw")
    parameters["VREF_ASLEEP"] = vref + asleep
    parameters["TAU_WAKE"] = tau_wake * 1e9

    # sampled noise of one held value: the pair's, less the square root of two
    noise = {}
    if not args.no_noise:
        for name, high in RANGES:
            noise[high] = noise_of_pair(folder / f"noise_{name}", netlist)
        parameters["NOISE_HIGH"] = noise[1] / math.sqrt(2)
        parameters["NOISE_LOW"] = noise[0] / math.sqrt(2)
    parameters["NOISE_ON"] = 0

    modelfile.write(folder / "model_parameters.txt", parameters, [
        "lucentblock model parameters, generated by measure.model (the model bench; make model-parameters",
        f"copies the tt run's file into model/) from block runs at corner {os.environ.get('SIGNOFF_CORNER', '?')}, "
        f"{os.environ.get('SIGNOFF_VDD', '?')} V, {os.environ.get('SIGNOFF_TEMP', '?')} C; OTA and capacitor array extracted"])

    # the segments on transistors and on the model, noiseless as the transistors' transient is
    agreement = segments(folder, parameters)

    lines.append(figure("error_mv", max(error for error, _ in agreement.values()) * 1e3))
    for name, (error, moved) in agreement.items():
        lines.append(figure(f"error_{name}_mv", error * 1e3))
        lines.append(figure(f"swing_{name}_mv", moved * 1e3, 1))
    lines.append(figure("gain_high", parameters["GAIN_HIGH"], 6))
    lines.append(figure("gain_low", parameters["GAIN_LOW"], 6))
    lines.append(figure("pedestal_high_mv", parameters["PEDESTAL_HIGH"] * 1e3))
    lines.append(figure("pedestal_low_mv", parameters["PEDESTAL_LOW"] * 1e3))
    lines.append(figure("unselected_high_mv_per_v", parameters["UNSELECTED_HIGH"] * 1e3))
    lines.append(figure("unselected_low_mv_per_v", parameters["UNSELECTED_LOW"] * 1e3))
    lines.append(figure("fit_high_mv", residuals["high"] * 1e3))
    lines.append(figure("fit_low_mv", residuals["low"] * 1e3))
    lines.append(figure("conversion_mv_per_fc", parameters["CONVERSION"] * 1e3))
    lines.append(figure("line_lag_ns", parameters["LINE_LAG"], 2))
    lines.append(figure("pixel_fit_mv", pixel_residual * 1e3))
    lines.append(figure("vref_v", vref))
    lines.append(figure("tau_high_ns", parameters["TAU_HIGH"], 3))
    lines.append(figure("tau_low_ns", parameters["TAU_LOW"], 3))
    lines.append(figure("slew_high_v_per_us", parameters["SLEW_HIGH"] * 1e3, 2))
    lines.append(figure("slew_low_v_per_us", parameters["SLEW_LOW"] * 1e3, 2))
    lines.append(figure("wake_ns", wake * 1e9, 1))
    if noise:
        lines.append(figure("noise_high_uv", parameters["NOISE_HIGH"] * 1e6, 1))
        lines.append(figure("noise_low_uv", parameters["NOISE_LOW"] * 1e6, 1))
    return lines


def main(argv=None):
    return run("measure.model", parser(), measure, argv)


if __name__ == "__main__":
    sys.exit(main())
