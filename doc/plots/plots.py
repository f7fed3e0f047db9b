"""Datasheet plots from the signoff sim runs that make datasheet-plots leaves in build/datasheet."""

import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from measure import edges, rawfile  # noqa: E402
from measure.cli import MeasureError, Parser  # noqa: E402
from measure.wake import woken_transfers  # noqa: E402

PERIOD = 125e-9
# valid falls on the clock's falling edge in mid-hold, 1.5 periods after transfer rises
VALID_FALL = 1.5 * PERIOD
# phi2 starts to open before it crosses its threshold, as in measure.settle and measure.wake
FINAL_LEAD = 2e-9
LINES = [f"line{pixel}" for pixel in range(16)]
RANGES = {1: "high range", 0: "low range"}
NOISE_TERMS = [("sampling", "sampling"), ("sampled", "lines"), ("held", "held"), ("vref", "vref"),
               ("bias", "bias (vbn)"), ("reset", "Cf reset")]
FORMULA_TERMS = ["sampling", "reset"]
NOISE_LIMIT_UV = 250
FIGURE_LINE = re.compile(r"^(\w+) = (-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)$")
RUN_LINE = re.compile(r"^\* run at (\w+), ([\d.]+) V, (-?[\d.]+) C$")
DRAWN = ["bias", "branch", "caparray", "feedback", "ota", "reference"]

# Figure style
WIDTH, HEIGHT, DPI = 6.0, 4.0, 100
BLACK, GREY = "#000000", "#808080"
RANGE_STYLE = {0: dict(color=BLACK, linestyle="-"), 1: dict(color=GREY, linestyle="--")}


class PlotError(Exception):
    """A run folder, raw file or figure that a plot needs and cannot have."""


# Run folders

class Run:
    """One run of a bench in a signoff sim folder: its corner, range, source and printed figures."""

    def __init__(self, folder):
        self.folder = Path(folder)
        deck = self.folder / "run.sp"
        if not deck.is_file():
            raise PlotError(f"no run deck at {deck}")
        text = deck.read_text()
        match = RUN_LINE.match(text.splitlines()[0] if text else "")
        if not match:
            raise PlotError(f"{deck} does not begin with its corner line")
        self.corner, self.vdd, self.temp = match.group(1), float(match.group(2)), float(match.group(3))
        range_match = re.search(r"^\.param range_high=(\S+)$", text, re.MULTILINE)
        self.range_high = int(float(range_match.group(1))) if range_match else None
        self.source = netlist_source(self.folder / "cells.spice")

    def figures(self):
        return read_figures(self.folder / "post.log")

    def conditions(self):
        return f"{self.corner} ({self.vdd:g} V, {self.temp:g} C)"

    def where(self):
        if self.range_high is None:
            return self.conditions()
        return f"{self.conditions()}, {RANGES[self.range_high]}"


def netlist_source(path):
    """Which cells of a run came from their extracted layouts, as a caption phrase."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no cell netlist at {path}")
    headers = re.findall(r"^\* (\w+)(, extracted by Magic)?$", path.read_text(), re.MULTILINE)
    if not headers:
        raise PlotError(f"{path} names no cell")
    extracted = sorted(name for name, mark in headers if mark)
    if extracted != DRAWN:
        raise PlotError(f"{path} has {', '.join(extracted) or 'no cell'} extracted, not {', '.join(DRAWN)}")
    return "six drawn cells extracted, pixels, line sinks and phases schematic"


def read_figures(path):
    """The name = value lines that a post script printed."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no post script output at {path}")
    values = {}
    for line in path.read_text().splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    if not values:
        raise PlotError(f"{path} holds no figures")
    return values


def figure_of(values, name, path):
    if name not in values:
        raise PlotError(f"{path} has no figure {name}")
    return values[name]


def runs(folder, bench):
    """Every run of `bench` under a signoff sim --out folder, checked to be at tt."""
    base = Path(folder) / "spec" / bench
    if not base.is_dir():
        raise PlotError(f"no runs of the {bench} bench under {folder}")
    found = [Run(path) for path in sorted(base.iterdir()) if path.is_dir()]
    if not found:
        raise PlotError(f"no runs of the {bench} bench under {folder}")
    for run in found:
        if run.corner != "tt":
            raise PlotError(f"{run.folder} ran at {run.corner}, not tt")
    return found


def by_range(found, bench):
    table = {}
    for run in found:
        if run.range_high is None or run.range_high in table:
            raise PlotError(f"the {bench} runs do not give one run per range")
        table[run.range_high] = run
    if sorted(table) != [0, 1]:
        raise PlotError(f"the {bench} runs lack a range")
    return table


def read_raw(path, names):
    try:
        return rawfile.read(path, names)
    except MeasureError as error:
        raise PlotError(str(error)) from None


# Measurements

def best_line(x, y):
    """Gain, offset and residual of the least-squares line through (x, y)."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if len(x) != len(y) or len(x) < 3:
        raise PlotError(f"{len(x)} points cannot show a residual from a line")
    if np.ptp(x) <= 0:
        raise PlotError("the summed line swing never changes")
    design = np.column_stack([x, np.ones_like(x)])
    (gain, offset), *_ = np.linalg.lstsq(design, y, rcond=None)
    return gain, offset, y - (gain * x + offset)


def transfer_curve(raw):
    """Summed line swing, held output and output change at every valid fall after the first.

    The first measurement, with the pixels just reset, is the reference, as in measure.inl.
    """
    time, vectors = read_raw(raw, ["vout", "valid", "phi1e", *LINES])
    try:
        valid_falls = edges.falling(time, vectors["valid"])
        sample_falls = edges.falling(time, vectors["phi1e"])
        outputs = np.array([edges.value_at(time, vectors["vout"], instant) for instant in valid_falls])
        sums = np.array([edges.line_levels(time, vectors, LINES, sample_falls, instant).sum()
                         for instant in valid_falls])
    except MeasureError as error:
        raise PlotError(f"{raw}: {error}") from None
    if len(outputs) < 4:
        raise PlotError(f"{raw} holds {len(outputs)} measurements")
    return sums[0] - sums[1:], outputs[1:], outputs[0] - outputs[1:]


def settling(raw):
    """Time from the last transfer's rise, vout and vout less its final value, and the worst
    error at the end of any transfer, as measure.settle reads it."""
    time, vectors = read_raw(raw, ["vout", "transfer", "phi2"])
    try:
        rises = edges.rising(time, vectors["transfer"])
        openings = edges.falling(time, vectors["phi2"])
        if len(rises) == 0:
            raise PlotError(f"{raw}: transfer never rises")
        worst, finals = 0.0, []
        for rise in rises:
            later = openings[openings > rise]
            if len(later) == 0:
                raise PlotError(f"{raw}: phi2 never opens after the transfer at {edges.ns(rise)}")
            final = edges.value_at(time, vectors["vout"], later[0] - FINAL_LEAD)
            worst = max(worst, abs(edges.value_at(time, vectors["vout"], rise + PERIOD) - final))
            finals.append(final)
    except MeasureError as error:
        raise PlotError(f"{raw}: {error}") from None
    return time - rises[-1], vectors["vout"], vectors["vout"] - finals[-1], worst


def wake_events(raw, tolerance=0.5e-3):
    """For each release of power_down: the release, its first valid fall and the end of the
    first transfer within `tolerance` of the reference readout, as measure.wake finds it."""
    time, vectors = read_raw(raw, ["vout", "vout_reference", "transfer", "power_down", "busy"])
    events = []
    try:
        for release, transfers in woken_transfers(time, vectors["transfer"], vectors["power_down"], vectors["busy"]):
            woken = None
            for rise, fall in transfers:
                if fall is None:
                    break
                end = rise + PERIOD
                final = edges.value_at(time, vectors["vout_reference"], fall - FINAL_LEAD)
                if abs(edges.value_at(time, vectors["vout"], end) - final) <= tolerance:
                    woken = end
                    break
            if woken is None:
                raise PlotError(f"{raw}: no transfer after the release at {edges.ns(release)} settles")
            events.append((release, transfers[0][0] + VALID_FALL, woken))
    except MeasureError as error:
        raise PlotError(f"{raw}: {error}") from None
    return time, vectors, events


def noise_terms(values, path):
    """The pair's terms in uV at the spacing that gives noise_uv, and that spacing's label."""
    worst = figure_of(values, "noise_uv", path)
    spacings = [match.group(1) for name in values if (match := re.match(r"^pair_(\w+?)_uv$", name))]
    chosen = [label for label in spacings if abs(values[f"pair_{label}_uv"] - worst) < 0.01]
    if len(chosen) != 1:
        raise PlotError(f"{path}: noise_uv matches {len(chosen)} pair spacings")
    label = chosen[0]
    terms = {key: figure_of(values, f"{key}_{label}_uv", path) for key, _ in NOISE_TERMS if key not in FORMULA_TERMS}
    terms.update({key: figure_of(values, f"{key}_uv", path) for key in FORMULA_TERMS})
    # The terms are independent and add in power
    summed = np.sqrt(sum(value ** 2 for value in terms.values()))
    if abs(summed - worst) > 0.01 * worst:
        raise PlotError(f"{path}: the terms add to {summed:.1f} uV, not noise_uv = {worst:.1f} uV")
    return terms, worst, label


def agree(name, ours, printed, tolerance, unit):
    if abs(ours - printed) > tolerance:
        raise PlotError(f"{name}: {ours:.4f} {unit} here against {printed:.4f} {unit} from the post script")


# Drawing

def new_figure(rows=1, columns=1, height=HEIGHT, **options):
    figure, axes = plt.subplots(rows, columns, figsize=(WIDTH, height), dpi=DPI, **options)
    return figure, axes


def finish(figure, title, source, name):
    figure.suptitle(title, fontsize=10)
    figure.text(0.01, 0.01, source, fontsize=7, color=GREY)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    return name, figure, source


def style(axes):
    axes.grid(True, color="#d0d0d0", linewidth=0.5)
    axes.tick_params(labelsize=8)


def plot_inl(folder):
    table = by_range(runs(folder, "inl"), "inl")
    curves = {}
    for range_high, run in table.items():
        x, held, change = transfer_curve(run.folder / "inl.raw")
        gain, offset, residual = best_line(x, change)
        agree(f"inl, {RANGES[range_high]}", 1e3 * np.max(np.abs(residual)),
              figure_of(run.figures(), "inl_mv", run.folder / "post.log"), 1e-3, "mV")
        curves[range_high] = (x, held, gain, residual)
    source = f"signoff sim inl, {table[0].conditions()}, both ranges; {table[0].source}"

    figure, axes = new_figure()
    for range_high, (x, held, gain, _) in curves.items():
        axes.plot(x, held, marker="o", markersize=3, label=f"{RANGES[range_high]}, gain {gain:.4f}",
                  **RANGE_STYLE[range_high])
    axes.set_xlabel("summed line swing of the sixteen pixels, V", fontsize=9)
    axes.set_ylabel("held output vout, V", fontsize=9)
    axes.legend(fontsize=8)
    style(axes)
    transfer = finish(figure, "Transfer, all pixels selected", source, "transfer.png")

    figure, axes = new_figure()
    for range_high, (x, _, _, residual) in curves.items():
        inl = 1e3 * np.max(np.abs(residual))
        axes.plot(x, 1e3 * residual, marker="o", markersize=3, label=f"{RANGES[range_high]}, INL {inl:.2f} mV",
                  **RANGE_STYLE[range_high])
    axes.axhline(0, color=BLACK, linewidth=0.5)
    axes.set_xlabel("summed line swing of the sixteen pixels, V", fontsize=9)
    axes.set_ylabel("residual from the best line, mV", fontsize=9)
    axes.legend(fontsize=8)
    style(axes)
    return [transfer, finish(figure, "INL after a best-line fit", source, "inl.png")]


def plot_settle(folder):
    table = by_range([run for run in runs(folder, "settle") if run.temp == 27], "settle")
    figure, (upper, lower) = new_figure(2, 1, sharex=True)
    for range_high, run in table.items():
        since, vout, error, worst = settling(run.folder / "settle.raw")
        agree(f"settle, {RANGES[range_high]}", 1e3 * worst,
              figure_of(run.figures(), "error_mv", run.folder / "post.log"), 1e-3, "mV")
        shown = (since > -30e-9) & (since < 300e-9)
        upper.plot(1e9 * since[shown], vout[shown], label=RANGES[range_high], **RANGE_STYLE[range_high])
        lower.plot(1e9 * since[shown], 1e3 * error[shown],
                   label=f"{RANGES[range_high]}, {1e3 * worst:.3f} mV at the end of transfer", **RANGE_STYLE[range_high])
    for axes in (upper, lower):
        axes.axvline(1e9 * PERIOD, color=BLACK, linewidth=0.8, linestyle=":")
        axes.axvline(1e9 * VALID_FALL, color=GREY, linewidth=0.8, linestyle=":")
        style(axes)
    upper.text(1e9 * PERIOD, 0.98, " end of transfer", transform=upper.get_xaxis_transform(), fontsize=7, va="top")
    upper.text(1e9 * VALID_FALL, 0.98, " valid falls", transform=upper.get_xaxis_transform(), fontsize=7, va="top")
    lower.axhspan(-0.5, 0.5, color="#eeeeee", zorder=0)
    lower.set_ylim(-1, 1)
    upper.set_ylabel("vout, V", fontsize=9)
    lower.set_ylabel("vout - final, mV", fontsize=9)
    lower.set_xlabel("time from the rise of transfer, ns", fontsize=9)
    upper.legend(fontsize=8, loc="lower right")
    lower.legend(fontsize=7, loc="lower right")
    return [finish(figure, "Full-scale transfer, all pixels selected",
           f"signoff sim settle, {table[0].conditions()}, both ranges; {table[0].source}", "settle.png")]


def release_names(values, count, path):
    """The releases' names as measure.wake printed them, one NAME_ns figure each in time order."""
    names = [name[:-3] for name in values if name.endswith("_ns") and name != "wake_ns"]
    if len(names) != count:
        raise PlotError(f"{path} names {len(names)} releases where the run has {count}")
    return names


def plot_wake(folder):
    found = runs(folder, "wake")
    if len(found) != 1:
        raise PlotError(f"{len(found)} runs of the wake bench, not one")
    run = found[0]
    time, vectors, events = wake_events(run.folder / "wake.raw")
    if len(events) not in (2, 4):
        raise PlotError(f"{run.folder}: {len(events)} releases of power_down, not two or four")
    values = run.figures()
    names = release_names(values, len(events), run.folder / "post.log")
    worst = max(woken - release for release, _, woken in events)
    agree("wake", 1e9 * worst, figure_of(values, "wake_ns", run.folder / "post.log"), 1e-2, "ns")
    for (release, _, woken), name in zip(events, names):
        agree(f"{name}_ns", 1e9 * (woken - release), figure_of(values, f"{name}_ns", run.folder / "post.log"),
              1e-2, "ns")

    rows = len(events) // 2
    figure, panels = new_figure(rows, 2, height=HEIGHT * (1 + 0.6 * (rows - 1)), sharey=True, sharex=True,
                                squeeze=False)
    for axes, (release, first_valid, woken), name in zip(panels.flat, events, names):
        since = time - release
        shown = (since > -100e-9) & (since < 1300e-9)
        axes.plot(1e9 * since[shown], vectors["vout"][shown], color=BLACK, linewidth=1, label="woken readout")
        axes.plot(1e9 * since[shown], vectors["vout_reference"][shown], color=GREY, linestyle="--", linewidth=1,
                  label="readout that never sleeps")
        axes.axvline(1e9 * (first_valid - release), color=BLACK, linewidth=0.8, linestyle=":")
        axes.text(1e9 * (first_valid - release), 0.02, " first valid falls", transform=axes.get_xaxis_transform(),
                  fontsize=7)
        axes.plot([1e9 * (woken - release)], [np.interp(woken, time, vectors["vout"])], marker="o", markersize=5,
                  markerfacecolor="none", color=BLACK, linestyle="none", label="first settled transfer")
        axes.set_title(f"{name.replace('_', ', ')}: settled after {1e9 * (woken - release):.0f} ns", fontsize=8)
        style(axes)
    for axes in panels[-1]:
        axes.set_xlabel("time from the release of power_down, ns", fontsize=8)
    for axes in panels[:, 0]:
        axes.set_ylabel("vout, V", fontsize=9)
    panels[0, 0].legend(fontsize=7, loc="center right")
    return [finish(figure, "Wake from power-down, low range",
           f"signoff sim wake, {run.where()}; {run.source}", "wake.png")]


def plot_noise(folder):
    found = runs(folder, "noise")
    cases = {}
    for run in found:
        if run.range_high is None or (run.range_high, run.temp) in cases:
            raise PlotError(f"{run.folder} repeats a range and temperature")
        terms, total, _ = noise_terms(run.figures(), run.folder / "post.log")
        cases[(run.range_high, run.temp)] = (terms, total)
    wanted = [(1, 27.0), (1, 70.0), (0, 27.0), (0, 70.0)]
    if sorted(cases) != sorted(wanted):
        raise PlotError(f"the noise runs are {sorted(cases)}, not both ranges at 27 and 70 C")

    figure, axes = new_figure()
    names = [name for _, name in NOISE_TERMS] + ["pair"]
    shades = ["#d0d0d0", "#a0a0a0", "#606060", "#000000"]
    width = 0.2
    for offset, (case, shade) in enumerate(zip(wanted, shades)):
        terms, total = cases[case]
        values = [terms[key] for key, _ in NOISE_TERMS] + [total]
        positions = np.arange(len(names)) + (offset - 1.5) * width
        axes.bar(positions, values, width, color=shade, edgecolor=BLACK, linewidth=0.5,
                 label=f"{RANGES[case[0]]}, {case[1]:g} C")
        axes.text(positions[-1], total, f"{total:.0f}", ha="center", va="bottom", fontsize=6)
    axes.axhline(NOISE_LIMIT_UV, color=BLACK, linewidth=0.8, linestyle="--")
    axes.text(2.5, NOISE_LIMIT_UV, f"limit, {NOISE_LIMIT_UV} uV", ha="center", va="bottom", fontsize=7)
    axes.set_xticks(np.arange(len(names)), names, fontsize=8)
    axes.set_ylabel("noise of the correlated pair, uV rms", fontsize=9)
    axes.legend(fontsize=7, loc="upper left")
    style(axes)
    axes.grid(False, axis="x")
    return [finish(figure, "Noise terms of the pair, all pixels selected (.noise estimate)",
           f"signoff sim noise, {found[0].corner} ({found[0].vdd:g} V) at 27 and 70 C, both ranges; {found[0].source}",
           "noise.png")]


PLOTS = {"inl": plot_inl, "settle": plot_settle, "wake": plot_wake, "noise": plot_noise}


def main(argv=None):
    parser = Parser(prog="python3 doc/plots/plots.py", description="Draw the datasheet's plots from signoff sim runs.")
    parser.add_argument("runs", help="folder holding one signoff sim --out folder per bench")
    parser.add_argument("out", help="folder for the PNG files")

    # Every plot is drawn before any file is written, so a failed run leaves the old set whole
    try:
        args = parser.parse_args(argv)
        out = Path(args.out)
        if not out.is_dir():
            raise PlotError(f"no folder {out}")
        drawn = [item for bench, plot in PLOTS.items() for item in plot(Path(args.runs) / bench)]
    except (PlotError, MeasureError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    except Exception as error:
        print(f"plots: {type(error).__name__}: {error}".replace("\n", " "), file=sys.stderr)
        return 1

    for name, figure, source in drawn:
        figure.savefig(out / name, dpi=DPI, metadata={"Software": None})
        plt.close(figure)
        print(f"{out / name}: {source}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
