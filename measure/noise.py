"""Correlated-pair output noise from the noise bench's spectra and responses."""

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure import rawfile
from measure.cli import MeasureError, Parser, figure, run

BOLTZMANN = 1.380649e-23

# The reset switch's own noise is the Cf reset term, and the sampling switches' the plate node's
# kT C; neither is part of the sample's .noise sum. Both are found by their terminals in the
# run's cells, which an extracted cell renumbers.
CELLS = "cells.spice"
FEEDBACK = "xdut.xintegrator.xfeedback."
BRANCH = re.compile(r"^xdut\.xintegrator\.xbranch(\d+)\.([^.]+)$")
PIXEL = re.compile(r"^xdut\.xpixels\.xpixel\d+\.")
UNITS = 16

NOISE_FILES = ["held", "sampled"]
# Shared sources: name, instance prefix of their devices, and the node their .ac drives
SOURCES = [("vref", "xdut.xpixels.xreference.", "vref"), ("bias", "xdut.xbias.", "vbn"),
           ("ota", "xdut.xintegrator.xota.", "ota")]
CIRCUIT_KEYS = ["kelvin", "range_high", "cs", "plate", "cf", "cp", "cp_reset"]
# Interpolated points between two of the bench's, so that the integration follows
# the densities' slopes and the responses' phase
REFINE = 8


# Raw files

def read_raw(path, complex_data):
    """Frequency and named vectors of a one-plot binary raw file, strictly checked."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no raw file at {path}")
    data = path.read_bytes()
    end = rawfile.HEADER_END.search(data)
    if not end or end.group(1) != b"Binary":
        raise MeasureError(f"{path} is not a binary raw file")
    header = data[:end.start()].decode("latin-1")

    flags = rawfile.header_field(header, "Flags").lower().split()
    if ("complex" in flags) != complex_data:
        raise MeasureError(f"{path} holds {'real' if complex_data else 'complex'} data")
    try:
        count = int(rawfile.header_field(header, "No. Variables"))
        points = int(rawfile.header_field(header, "No. Points"))
    except ValueError:
        raise MeasureError(f"{path} has an unreadable point or variable count") from None
    listing = header.split("\nVariables:", 1)[1] if "\nVariables:" in header else ""
    names = [rawfile.vector_name(match) for match in re.findall(r"^\s+\d+\s+(\S+)\s+\S+", listing, re.MULTILINE)]
    if len(names) != count or count < 2 or points < 2:
        raise MeasureError(f"{path} lists {len(names)} of {count} variables over {points} points")
    if len(set(names)) != count:
        raise MeasureError(f"{path} holds two vectors of the same name")

    width = 2 if complex_data else 1
    size = len(data) - end.end()
    if size != 8 * width * count * points:
        raise MeasureError(f"{path} holds {size} bytes of data, not {8 * width * count * points}")
    values = np.frombuffer(data, dtype="<f8", offset=end.end()).reshape(points, count, width)
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path} has a value that is not finite")
    values = values[:, :, 0] + 1j * values[:, :, 1] if complex_data else values[:, :, 0]

    if names[0] != "frequency":
        raise MeasureError(f"{path} has no frequency axis")
    frequency = np.real(values[:, 0])
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: the frequency does not rise from above zero")
    return frequency, dict(zip(names[1:], values[:, 1:].T))


def instance(name):
    """Instance path and device letter of a per-device output density."""
    match = re.match(r"^onoise[._]([a-z])(\.?)(.*)$", name)
    if not match:
        return None, None
    letter, dot, rest = match.groups()
    path = rest if dot else letter + rest
    # The kit wraps each device in a subcircuit whose one element ends the path
    path = re.sub(r"\.[a-z]sky130_fd_pr__\w+$", "", path)
    return path, letter


def read_subcircuits(path):
    """Elements of each subcircuit of a SPICE file, as {cell: [(element, nodes)]}, lowercased."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no cells file at {path}")
    lines = []
    for line in path.read_text().lower().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    circuits, cell = {}, None
    for line in lines:
        fields = line.split()
        if fields[0] == ".subckt":
            cell = fields[1]
            circuits[cell] = []
        elif fields[0] == ".ends":
            cell = None
        elif cell is not None and fields[0].startswith("x"):
            # nodes, then the model; parameters start at the first "=", after quoted or braced
            # expressions (xschem writes ad='int((nf+1)/2) * W/nf * 0.29') are taken out
            plain = re.sub(r"'[^']*'|\{[^}]*\}", "", line).replace("=", " = ").split()
            words = plain[1:plain.index("=") - 1] if "=" in plain else plain[1:]
            circuits[cell].append((fields[0], words[:-1]))
    return circuits


def transistors(circuits, cell):
    """Four-terminal kit devices of a cell, as {name: (drain, source)}."""
    if cell not in circuits:
        raise MeasureError(f"the cells file holds no subcircuit {cell}")
    return {name: (nodes[0], nodes[2]) for name, nodes in circuits[cell]
            if len(nodes) == 4}


def switch_roles(path):
    """Names of the Cf reset's devices in the feedback cell, and of the branch's sampling
    switches: the line switch on the top plate, MBOTREF and the plate dummy."""
    circuits = read_subcircuits(path)
    reset = {name for name, ends in transistors(circuits, "feedback").items() if set(ends) == {"vg", "out"}}
    sampling = {}
    for name, ends in transistors(circuits, "branch").items():
        for kind, nets in [("line", {"top", "line"}), ("plate", {"bottom", "vref"}), ("dummy", {"bottom"})]:
            if set(ends) == nets:
                sampling[name] = kind
    if not reset:
        raise MeasureError(f"{path}: the feedback cell has no device between vg and out")
    missing = {"line", "plate", "dummy"} - set(sampling.values())
    if missing:
        raise MeasureError(f"{path}: the branch has no {', '.join(sorted(missing))} switch")
    return reset, set(sampling)


@dataclass
class Spectra:
    frequency: np.ndarray
    devices: dict      # instance path: density in V^2/Hz
    letters: dict      # instance path: device letter


def read_spectra(path):
    """Per-device output densities of a .noise run, checked against their total."""
    frequency, vectors = read_raw(path, complex_data=False)
    if "onoise_spectrum" not in vectors:
        raise MeasureError(f"{path} is not a noise density plot")
    names = set(vectors)
    devices, letters = {}, {}
    for name, values in vectors.items():
        if not name.startswith("onoise") or name == "onoise_spectrum":
            continue
        # Parts of a device's noise (.id, .1overf, _rs) follow the device's own name
        parent = re.match(r"^(.*)[._][^._]+$", name)
        if parent and parent.group(1) in names:
            continue
        device, letter = instance(name)
        if device is None or device in devices:
            raise MeasureError(f"{path}: unreadable device output {name}")
        devices[device] = values ** 2
        letters[device] = letter
    if not devices:
        raise MeasureError(f"{path} holds no per-device noise")
    total = vectors["onoise_spectrum"] ** 2
    summed = sum(devices.values())
    if np.any(np.abs(summed - total) > 1e-6 * total + 1e-40):
        raise MeasureError(f"{path}: the devices' densities do not add up to the total")
    return Spectra(frequency, devices, letters)


def read_circuit(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no circuit file at {path}")
    values = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) != 2 or fields[0] not in CIRCUIT_KEYS or fields[0] in values:
            raise MeasureError(f"{path}: unexpected line '{line}'")
        try:
            values[fields[0]] = float(fields[1])
        except ValueError:
            raise MeasureError(f"{path}: '{fields[1]}' is not a number") from None
    missing = [key for key in CIRCUIT_KEYS if key not in values]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    if not (200 < values["kelvin"] < 500) or values["range_high"] not in (0.0, 1.0) \
            or not all(0 < values[key] < 1e-11 for key in ["cs", "plate", "cf", "cp", "cp_reset"]) \
            or values["plate"] < values["cs"]:
        raise MeasureError(f"{path} holds a value out of its range")
    return values


def sampling_power(kelvin, plate, cf, units=UNITS):
    """Pair variance in V^2 of the charge that bottom-plate sampling freezes: kT times the plate
    node's capacitance on each unit as MBOTREF opens, moved onto Cf, for two samples."""
    return 2 * units * BOLTZMANN * kelvin * plate / cf ** 2


# Weights as sums of cos(2 pi f lag) and sin(2 pi f lag) with coefficients in f

@dataclass
class Term:
    coefficient: object    # number, or array over the frequency grid
    kind: str              # "cos" or "sin"
    lag: float


def pair_terms(spacing):
    """2 (1 - cos 2 pi f T), the variance weight of a difference of samples T apart."""
    return [Term(2.0, "cos", 0.0), Term(-2.0, "cos", spacing)]


def sampled_terms(gains):
    """|sum_k a_k exp(j 2 pi f t_k)|^2 for gains [(a_k, t_k)], a_k complex responses."""
    terms = [Term(sum(np.abs(gain) ** 2 for gain, _ in gains), "cos", 0.0)]
    for index, (first, first_time) in enumerate(gains):
        for second, second_time in gains[index + 1:]:
            cross = first * np.conj(second)
            lag = second_time - first_time
            terms.append(Term(2 * np.real(cross), "cos", lag))
            terms.append(Term(2 * np.imag(cross), "sin", lag))
    return terms


def product(left, right):
    terms = []
    for a in left:
        for b in right:
            half = a.coefficient * b.coefficient / 2
            if a.kind == "cos" and b.kind == "cos":
                terms += [Term(half, "cos", b.lag - a.lag), Term(half, "cos", b.lag + a.lag)]
            elif a.kind == "sin" and b.kind == "sin":
                terms += [Term(half, "cos", b.lag - a.lag), Term(-half, "cos", b.lag + a.lag)]
            else:
                cosine, sine = (a, b) if a.kind == "cos" else (b, a)
                terms += [Term(half, "sin", sine.lag + cosine.lag), Term(half, "sin", sine.lag - cosine.lag)]
    return terms


def evaluate(terms, frequency):
    """The weight itself at each frequency, for checks."""
    total = np.zeros_like(frequency, dtype=float)
    for term in terms:
        trig = np.cos if term.kind == "cos" else np.sin
        total = total + term.coefficient * trig(2 * math.pi * frequency * term.lag)
    return total


def node_weights(frequency, kind, lag):
    """w with sum(w * q) the exact integral of q(f) trig(2 pi f lag), q linear between nodes."""
    step = np.diff(frequency)
    middle = (frequency[1:] + frequency[:-1]) / 2
    wave = 2 * math.pi * lag
    half = wave * step / 2
    safe = np.where(np.abs(half) < 1e-2, 1.0, half)
    sinc = np.where(np.abs(half) < 1e-2, 1 - half ** 2 / 6 + half ** 4 / 120, np.sin(safe) / safe)
    slope = np.where(np.abs(half) < 1e-2, -half / 3 + half ** 3 / 30,
                     (safe * np.cos(safe) - np.sin(safe)) / safe ** 2)
    cosine, sine = np.cos(wave * middle), np.sin(wave * middle)
    if kind == "cos":
        left, right = cosine * sinc - sine * slope, cosine * sinc + sine * slope
    else:
        left, right = sine * sinc + cosine * slope, sine * sinc - cosine * slope
    weights = np.zeros_like(frequency)
    weights[:-1] += step / 2 * left
    weights[1:] += step / 2 * right
    return weights


def kernel(frequency, terms):
    """Node weights of a whole weight, so that a density's integral is one dot product."""
    total = np.zeros_like(frequency)
    for term in terms:
        total = total + term.coefficient * node_weights(frequency, term.kind, term.lag)
    return total


def integrate(frequency, density, terms):
    return float(np.dot(density, kernel(frequency, terms)))


def largest(pairs):
    """The spacing whose pair is the larger, and that pair, from [(spacing, value)]."""
    if not pairs:
        raise MeasureError("no pair spacing was given")
    return max(pairs, key=lambda item: item[1])


# The bench's grid, refined

def refined_grid(frequency):
    logs = np.log(frequency)
    parts = [np.linspace(logs[index], logs[index + 1], REFINE, endpoint=False) for index in range(len(logs) - 1)]
    return np.exp(np.concatenate(parts + [logs[-1:]]))


def refine_density(frequency, fine, density):
    if np.any(density < 0):
        raise MeasureError("a noise density is negative")
    logs = np.log(frequency)
    floor = np.maximum(density, 1e-300)
    result = np.exp(np.interp(np.log(fine), logs, np.log(floor)))
    return np.where(np.interp(np.log(fine), logs, (density > 0).astype(float)) < 1, 0.0, result)


def refine_response(frequency, fine, values):
    logs, points = np.log(frequency), np.log(fine)
    return np.interp(points, logs, np.real(values)) + 1j * np.interp(points, logs, np.imag(values))


# The pair

@dataclass
class Source:
    """A source seen at both instants, as one unit source with the held output's response
    at the sampling instant (sample) and at the hold (hold), and its devices' densities."""
    name: str
    prefix: str
    devices: dict
    sample: np.ndarray
    hold: np.ndarray


def role(path):
    """Copies of one device in the sixteen lines or a device array share a role."""
    return ".".join(re.sub(r"(?<=[a-z_])\d+$", "*", part) for part in path.split("."))


def is_dark(path, letter):
    return bool(PIXEL.match(path)) and (letter == "d" or path.endswith(".xmreset"))


class Pair:
    """A measurement holds vout = (Cs/Cf) S(t1) - (Cp/Cf) vg(t1) + held(t2), with S the sum of
    the branch voltages as phi1e opens at t1 and t2 the fall of valid. The bench's sampled
    probe is the first two terms. The replica, the bias and the OTA reach both instants, so
    each is weighted by |a1 + a2 exp(j 2 pi f (t2 - t1))|^2 with its two responses."""

    def __init__(self, folder, delay, cells=None):
        folder = Path(folder)
        circuit = read_circuit(folder / "noise_circuit.txt")
        spectra = {name: read_spectra(folder / f"noise_{name}.raw") for name in NOISE_FILES}
        grid = spectra["held"].frequency
        self.fine = refined_grid(grid)

        def response(name, vector):
            frequency, values = read_raw(folder / f"response_{name}.raw", complex_data=True)
            if vector not in values:
                raise MeasureError(f"response_{name}.raw lacks {vector}")
            if len(frequency) != len(grid) or np.any(np.abs(frequency / grid - 1) > 1e-9):
                raise MeasureError(f"response_{name}.raw is not on the grid of the noise runs")
            return values[vector]

        if len(spectra["sampled"].frequency) != len(grid) or np.any(np.abs(spectra["sampled"].frequency / grid - 1) > 1e-9):
            raise MeasureError("the two noise runs are not on one frequency grid")
        self.kelvin, self.cs, self.cf = circuit["kelvin"], circuit["cs"], circuit["cf"]
        self.plate = circuit["plate"]
        self.cp, self.cp_reset = circuit["cp"], circuit["cp_reset"]
        self.delay = delay

        def refined(spectrum):
            return {path: refine_density(grid, self.fine, density) for path, density in spectrum.devices.items()}

        self.held = refined(spectra["held"])
        self.sampled = refined(spectra["sampled"])
        self.dark = {path for path in self.sampled if is_dark(path, spectra["sampled"].letters[path])}
        if not self.dark:
            raise MeasureError("noise_sampled.raw holds no photodiode")
        reset, sampling = switch_roles(cells or folder / CELLS)
        self.reset = {FEEDBACK + name for name in reset}
        missing = self.reset - set(self.sampled)
        if missing:
            raise MeasureError(f"noise_sampled.raw lacks the Cf reset's {', '.join(sorted(missing))}")
        self.switches = {path for path in self.sampled
                         if BRANCH.match(path) and BRANCH.match(path).group(2) in sampling}
        if len(self.switches) != len(sampling) * UNITS:
            raise MeasureError(f"noise_sampled.raw holds {len(self.switches)} sampling switches, "
                               f"not {len(sampling) * UNITS}")

        # Each shared group acts as one unit source with a response at each instant. Its
        # density is the one that best gives the group's measured densities at both, so it
        # rests on whichever response is the larger at each frequency.
        self.sources = []
        for name, prefix, node in SOURCES:
            sample = refine_response(grid, self.fine, response(f"{node}_sample", "sampled"))
            hold = refine_response(grid, self.fine, response(f"{node}_held", "vout"))
            seen = np.maximum(np.abs(sample) ** 2 + np.abs(hold) ** 2, 1e-300)
            devices = {}
            for path in sorted(set(self.held) | set(self.sampled)):
                if path.startswith(prefix):
                    devices[path] = (self.held.get(path, 0.0) + self.sampled.get(path, 0.0)) / seen
            if not devices:
                raise MeasureError(f"no device under {prefix} in the noise runs")
            self.sources.append(Source(name, prefix, devices, sample, hold))

        # vout per volt of a slow vref step by the charge balance: the sixteen plate nodes and Cp
        # at the sample, less the Cp that the transfer leaves on the summing node. The dummy's
        # channel is on the plate node in the sample only, so the two Cp differ by more than the
        # plates' parasitic. A wrong operating point in either state shows here first.
        step = response("vref_sample", "sampled") + response("vref_held", "vout")
        self.vref_step = float(np.real(step[0] / response("vref_sample", "xdut.vref")[0]))
        balance = 1 - (UNITS * self.plate + self.cp_reset - self.cp) / self.cf
        if abs(self.vref_step - balance) > 0.01:
            raise MeasureError(f"a slow vref step gives {self.vref_step:.4f} at the output, "
                               f"not {balance:.4f} by the charge balance")

    def terms(self, spacing):
        """Each term's contributions in V^2 by device, and the Cf reset and sampling terms in V^2."""
        pair = pair_terms(spacing)
        plain = kernel(self.fine, pair)
        shared = tuple(source.prefix for source in self.sources)
        result = {"sampled": {}, "held": {}, "vref": {}, "bias": {}, "dark": {}}

        for path, density in self.sampled.items():
            if path in self.dark:
                result["dark"][path] = float(np.dot(density, plain))
            elif not path.startswith(shared) and path not in self.reset and path not in self.switches:
                result["sampled"][path] = float(np.dot(density, plain))
        for path, density in self.held.items():
            if not path.startswith(shared):
                result["held"][path] = float(np.dot(density, plain))

        for source in self.sources:
            weight = kernel(self.fine, product(pair, sampled_terms([(source.sample, 0.0), (source.hold, self.delay)])))
            key = "held" if source.name == "ota" else source.name
            for path, density in source.devices.items():
                result[key][path] = float(np.dot(density, weight))

        # kT (Cf + Cp) of charge as the reset opens, on the summing node without the bottom plates
        reset = 2 * BOLTZMANN * self.kelvin * (self.cf + self.cp_reset) / self.cf ** 2
        return result, reset, sampling_power(self.kelvin, self.plate, self.cf)


# Report

TERMS = ["sampled", "held", "vref", "bias"]


def label(spacing):
    return f"{spacing * 1e3:g}ms" if spacing >= 1e-3 else f"{spacing * 1e6:g}us"


def uv(power):
    return 1e6 * math.sqrt(max(power, 0.0))


def leaders(contributions, count):
    roles = {}
    for path, power in contributions.items():
        name = role(path)
        total, copies = roles.get(name, (0.0, 0))
        roles[name] = (total + power, copies + 1)
    ranked = sorted(roles.items(), key=lambda item: -item[1][0])[:count]
    return "; ".join(f"{name}{f' (x{copies})' if copies > 1 else ''} {uv(power):.1f} uV"
                     for name, (power, copies) in ranked)


def parser():
    result = Parser(prog="python3 -m measure.noise", description="Correlated-pair noise from the noise bench's output.")
    result.add_argument("folder", help="folder of the noise bench's run")
    result.add_argument("--spacing", type=float, action="append",
                        help="time between the two samples of a pair in s, repeatable (default 5e-6, as in "
                             "the frame bench, and 1e-3, one integration in use)")
    result.add_argument("--delay", type=float, default=187.5e-9,
                        help="phi1e opening to the fall of valid in s (default 187.5e-9)")
    result.add_argument("--contributors", type=int, default=3, help="devices named for each term (default 3)")
    result.add_argument("--cells", help=f"the run's cell netlist (default {CELLS} in the folder)")
    return result


def measure(args):
    spacings = args.spacing or [5e-6, 1e-3]
    if any(spacing <= 0 for spacing in spacings) or args.delay <= 0 or args.contributors < 1:
        raise MeasureError("spacings, delay and the contributor count must be positive")
    pair = Pair(args.folder, args.delay, args.cells)

    lines = [figure("cs_ff", 1e15 * pair.cs, 2), figure("plate_ff", 1e15 * pair.plate, 2),
             figure("cf_ff", 1e15 * pair.cf, 2), figure("cp_ff", 1e15 * pair.cp, 2),
             figure("cp_reset_ff", 1e15 * pair.cp_reset, 2), figure("vref_step_gain", pair.vref_step, 4)]
    totals, notes = [], []
    for spacing in spacings:
        name = label(spacing)
        terms, reset, sampling = pair.terms(spacing)
        total = reset + sampling
        for term in TERMS:
            power = sum(terms[term].values())
            total += power
            lines.append(figure(f"{term}_{name}_uv", uv(power), 2))
            notes.append(f"{term} contributors, pair {name} apart: {leaders(terms[term], args.contributors)}")
        lines.append(figure(f"pair_{name}_uv", uv(total), 2))
        lines.append(figure(f"dark_{name}_uv", uv(sum(terms["dark"].values())), 2))
        notes.append(f"dark contributors, pair {name} apart: {leaders(terms['dark'], args.contributors)}")
        totals.append((spacing, uv(total)))
    lines.append(figure("reset_uv", uv(reset), 2))
    lines.append(figure("sampling_uv", uv(sampling), 2))

    spacing, worst = largest(totals)
    lines.append(figure("noise_uv", worst, 2))
    lines += [f"largest {note}" for note in notes]
    lines.append(f"note: noise_uv is the pair {label(spacing)} apart, estimated from .noise and .ac in the sample "
                 "and transfer states (10 Hz to 10 GHz), with the sampling switches left out of the sample's sum, "
                 "plus two terms by formula: the Cf reset's kT/C and the sampling's kT times the plate node "
                 "(plate_ff) on each of the sixteen units. It is not a periodic noise analysis. "
                 "The dark_* figures, the photodiodes' own shot noise (dark current and the reset pfet's off "
                 "current), are the pixels' dark-current noise and are left out of noise_uv")
    return lines


if __name__ == "__main__":
    sys.exit(run("measure.noise", parser(), measure))
