"""Tests of measure.noise on weights with known integrals and on made-up bench output."""

import math
import re

import numpy as np
import pytest

from measure import noise

DELAY = 187.5e-9
CS = 100e-15
CP = 0.4e-12
CP_RESET = 0.25e-12
# The plates' parasitic that the transfer finds on the summing node, Cp less the reset's Cp
PLATE = CS + (CP - CP_RESET) / 16
KELVIN = 300.0
GRID = 10 ** (1 + np.arange(181) / 20)

OTA = "onoise.m.xdut.xintegrator.xota.xminp.msky130_fd_pr__nfet_01v8_lvt"
SWITCH = "onoise.m.xdut.xintegrator.xfeedback.xmresetp.msky130_fd_pr__pfet_01v8_lvt"
RESET = "onoise.m.xdut.xintegrator.xfeedback.xmresetn.msky130_fd_pr__nfet_01v8"
REPLICA = "onoise.m.xdut.xpixels.xreference.xmsink0.msky130_fd_pr__nfet_01v8"
BIAS = "onoise.m.xdut.xbias.xmdna.msky130_fd_pr__nfet_01v8"
FOLLOWER = "onoise.m.xdut.xpixels.xpixel0.xmfollow.msky130_fd_pr__nfet_01v8_lvt"
DIODE = "onoise_d.xdut.xpixels.xpixel0.xdphoto.dsky130_fd_pr__diode_pw2nd_05v5"
PIXEL_RESET = "onoise.m.xdut.xpixels.xpixel0.xmreset.msky130_fd_pr__pfet_01v8"
SAMPLING = [f"onoise.m.xdut.xintegrator.xbranch{unit}.xm{name}.msky130_fd_pr__pfet_01v8_lvt"
            for unit in range(16) for name in ["topp", "topn", "botref", "botdum"]]


# The two cells whose switches the measure finds by their terminals, as the schematic names them
CELLS = """.subckt branch vdd vss line vref vg top bottom sel phi1 phi1_b phi1e_b phi2 phi2_b
XMTOPN top sample_en line vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' mult=1 m=1
XMTOPP top sample_b line vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3 nf=1
+ mult=1 m=1
XMTOPREF top top_ref_b vref vref sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1
XMBOTREF bottom phi1e_b vref vref sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1
XMBOTVG bottom phi2_b vg vref sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1
XMBOTDUM bottom phi2 bottom vref sky130_fd_pr__pfet_01v8_lvt l=0.35 w=2.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends
.subckt feedback vdd vss vg out vref phi1 phi1_b range_q cfb_vg cfb_out
XMRESETN vg phi1 out vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
XMRESETP vg phi1_b out vref sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1
XMBVG cfb_vg range_b vg vref sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1
XCLOAD0 out vss sky130_fd_pr__cap_mim_m3_1 W=22.6 L=22.6 MF=1 m=1
.ends
"""


def cf_of(range_high):
    return 1.6e-12 if range_high else 0.8e-12


def white_pair(density, low, high, spacing):
    """Integral of density * 2 (1 - cos 2 pi f T) from low to high."""
    return density * (2 * (high - low) - (math.sin(2 * math.pi * high * spacing)
                                          - math.sin(2 * math.pi * low * spacing)) / (math.pi * spacing))


# Weights

@pytest.mark.parametrize("range_high, step", [(1, 0.0), (0, -1.0)])
def test_dc_vref_step(range_high, step):
    cf = cf_of(range_high)
    gains = [(-16 * CS / cf, 0.0), (1.0, DELAY)]
    assert sum(gain for gain, _ in gains) == pytest.approx(step, abs=1e-12)
    weight = noise.evaluate(noise.sampled_terms(gains), np.array([0.0, 1.0]))
    assert weight == pytest.approx([step ** 2] * 2, abs=1e-9)


@pytest.mark.parametrize("range_high, step", [(1, 0.0), (0, -1.0)])
def test_dc_vref_step_with_the_summing_node(range_high, step):
    cf = cf_of(range_high)
    gains = [(-(16 * CS + CP) / cf, 0.0), (1 + CP / cf, DELAY)]
    assert sum(gain for gain, _ in gains) == pytest.approx(step, abs=1e-12)


def test_white_density_through_the_pair():
    spacing, low, high = 5e-6, 10.0, 50e3
    frequency = np.geomspace(low, high, 2001)
    density = np.full_like(frequency, 3e-16)
    result = noise.integrate(frequency, density, noise.pair_terms(spacing))
    expected = white_pair(3e-16, low, high, spacing)
    assert result == pytest.approx(expected, rel=1e-6)
    # A factor of 2 or a cosine of the wrong sign is far outside that
    assert abs(expected - white_pair(3e-16, low, high, spacing) / 2) > 0.4 * expected
    assert abs(expected - 3e-16 * 2 * (high - low) - 3e-16 / (math.pi * spacing)) > 0.5 * expected


def test_white_density_over_the_bench_band():
    spacing = 1e-3
    frequency = noise.refined_grid(GRID)
    result = noise.integrate(frequency, np.full_like(frequency, 1e-16), noise.pair_terms(spacing))
    assert result == pytest.approx(white_pair(1e-16, GRID[0], GRID[-1], spacing), rel=1e-9)


def test_pair_removes_slow_noise():
    spacing, high = 5e-6, 1e3
    frequency = np.geomspace(1.0, high, 400)
    result = noise.integrate(frequency, np.full_like(frequency, 1.0), noise.pair_terms(spacing))
    assert result == pytest.approx((2 * math.pi * spacing) ** 2 * (high ** 3 - 1) / 3, rel=1e-4)


@pytest.mark.parametrize("kind", ["cos", "sin"])
@pytest.mark.parametrize("lag", [0.3e-6, -2e-6, 5e-5])
def test_kernels_are_exact_between_nodes(kind, lag):
    frequency = np.geomspace(1e3, 1e7, 60)
    density = np.random.default_rng(7).uniform(0.5, 2.0, len(frequency))
    dense = np.linspace(1e3, 1e7, 4_000_001)
    trig = np.cos if kind == "cos" else np.sin
    integrand = np.interp(dense, frequency, density) * trig(2 * math.pi * dense * lag)
    reference = float(np.sum((integrand[1:] + integrand[:-1]) / 2 * np.diff(dense)))
    result = noise.integrate(frequency, density, [noise.Term(1.0, kind, lag)])
    assert result == pytest.approx(reference, rel=1e-5, abs=1e-6 * 1e7)


def test_sine_lags_against_quadrature():
    spacing = 2e-6
    frequency = np.geomspace(1e3, 1e8, 3000)
    density = 1e-15 / (1 + (frequency / 3e6) ** 2)
    seen = np.exp(-1j * frequency / 2e6)
    terms = noise.product(noise.pair_terms(spacing), noise.sampled_terms([(seen, 0.0), (-0.7, DELAY)]))

    dense = np.geomspace(1e3, 1e8, 2_000_001)
    wave = 2 * math.pi * dense
    weight = 2 * (1 - np.cos(wave * spacing)) * np.abs(np.exp(-1j * dense / 2e6) - 0.7 * np.exp(1j * wave * DELAY)) ** 2
    integrand = np.interp(dense, frequency, density) * weight
    reference = float(np.sum((integrand[1:] + integrand[:-1]) / 2 * np.diff(dense)))
    assert noise.integrate(frequency, density, terms) == pytest.approx(reference, rel=2e-3)


def test_delayed_copy_cancels():
    # A source seen through a delay d at t = d, less itself at t = 0, is the same sample twice
    delay = 40e-9
    frequency = np.geomspace(1e3, 1e8, 4000)
    seen = np.exp(-2j * math.pi * frequency * delay)
    terms = noise.sampled_terms([(seen, delay), (-1.0, 0.0)])
    assert np.max(np.abs(noise.evaluate(terms, frequency))) < 1e-9
    # Written the other way round, exp(-j 2 pi f t), the two would not cancel
    wrong = np.abs(seen * np.exp(-2j * math.pi * frequency * delay) - 1) ** 2
    assert np.max(wrong) > 3


@pytest.mark.parametrize("pairs, expected", [
    ([(5e-6, 300.0), (1e-3, 310.0)], (1e-3, 310.0)),
    ([(1e-3, 310.0), (5e-6, 300.0)], (1e-3, 310.0)),
    ([(5e-6, 320.0), (1e-3, 310.0)], (5e-6, 320.0)),
    ([(1e-3, 310.0), (5e-6, 320.0)], (5e-6, 320.0)),
])
def test_larger_pair_is_picked(pairs, expected):
    assert noise.largest(pairs) == expected


# Made-up bench output

def write_raw(path, names, columns, complex_data=False):
    columns = [np.asarray(column, dtype=complex if complex_data else float) for column in columns]
    kinds = ["frequency grid=3"] + ["voltage-density" if not complex_data else "voltage"] * (len(names) - 1)
    header = [
        "Title: * made-up run",
        "Date: Sun Dec 20 00:00:00  2026",
        f"Plotname: {'AC Analysis' if complex_data else 'Noise Spectral Density Curves'}",
        f"Flags: {'complex' if complex_data else 'real'}",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(columns[0])}",
        "Variables:",
        *[f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(names, kinds))],
        "Binary:",
        "",
    ]
    table = np.stack(columns, axis=1)
    if complex_data:
        table = np.stack([table.real, table.imag], axis=2)
    path.write_bytes("\n".join(header).encode() + table.astype("<f8").tobytes())


def write_noise(path, devices):
    names = ["frequency", "inoise_spectrum", "onoise_spectrum"]
    columns = [GRID, np.ones_like(GRID), np.sqrt(sum(devices.values()))]
    for name, density in devices.items():
        names += [name, f"{name}.id" if name.startswith("onoise.") else f"{name}_id"]
        columns += [np.sqrt(density), np.sqrt(density)]
    write_raw(path, names, columns)


class Bench:
    """The noise bench's files, with flat responses and chosen densities."""

    def __init__(self, folder, range_high=0, held=None, sampled=None, plate=PLATE, kelvin=KELVIN):
        self.folder = folder
        cf = cf_of(range_high)
        cp = CP_RESET + 16 * (plate - CS)
        flat = np.ones_like(GRID)
        tiny = np.full_like(GRID, 1e-30)
        self.held = held or {OTA: 4e-17 * flat, SWITCH: 1e-17 * flat, REPLICA: 1e-17 * flat, BIAS: 1e-17 * flat}
        self.sampled = sampled or {FOLLOWER: 2e-17 * flat, DIODE: 1e-17 * flat, PIXEL_RESET: 1e-17 * flat,
                                   RESET: 1e-17 * flat, SWITCH: 1e-17 * flat, REPLICA: 4e-17 * flat, BIAS: tiny,
                                   OTA: 1e-18 * flat}
        # The sampling switches are in the run, and left out of its sum
        self.sampled.update({name: 5e-17 * flat for name in SAMPLING})
        self.circuit = {"kelvin": kelvin, "range_high": range_high, "cs": CS, "plate": plate, "cf": cf, "cp": cp,
                        "cp_reset": CP_RESET}
        impedance = 100.0 * flat
        self.responses = {
            "vref_held": (["vout", "v(xdut.vref)"], [(1 + cp / cf) * impedance, impedance]),
            "vref_sample": (["v(sampled)", "v(xdut.vref)"], [-(16 * CS + cp) / cf * impedance, impedance]),
            "vbn_held": (["vout", "v(xdut.vbn)"], [-0.7 * flat, flat]),
            "vbn_sample": (["v(sampled)", "v(xdut.vbn)"], [0.2 * flat, flat]),
            "ota_held": (["vout"], [3.5 * flat]),
            "ota_sample": (["v(sampled)"], [-0.5 * flat]),
        }

    def write(self, skip=()):
        if "cells" not in skip:
            (self.folder / "cells.spice").write_text(CELLS)
        if "circuit" not in skip:
            lines = [f"{key} {value:g}" for key, value in self.circuit.items()]
            (self.folder / "noise_circuit.txt").write_text("\n".join(lines) + "\n")
        if "held" not in skip:
            write_noise(self.folder / "noise_held.raw", self.held)
        if "sampled" not in skip:
            write_noise(self.folder / "noise_sampled.raw", self.sampled)
        for name, (vectors, columns) in self.responses.items():
            if name not in skip:
                write_raw(self.folder / f"response_{name}.raw", ["frequency", *vectors],
                          [GRID, *columns], complex_data=True)
        return self.folder


@pytest.mark.parametrize("range_high, step", [(1, 0.0), (0, -1.0)])
def test_bench_vref_step(tmp_path, measure, range_high, step):
    result = measure("noise", Bench(tmp_path, range_high).write())
    assert result.returncode == 0, result.stderr
    assert result.figures["vref_step_gain"] == pytest.approx(step, abs=1e-4)


def test_bench_terms(tmp_path, measure):
    result = measure("noise", Bench(tmp_path).write())
    assert result.returncode == 0, result.stderr
    figures = result.figures

    for spacing, label in [(5e-6, "5us"), (1e-3, "1ms")]:
        pair = white_pair(1.0, GRID[0], GRID[-1], spacing)
        # The follower alone is independent in the sample, the switch alone in the hold
        assert figures[f"sampled_{label}_uv"] == pytest.approx(1e6 * math.sqrt(2e-17 * pair), abs=0.01)
        assert figures[f"dark_{label}_uv"] == pytest.approx(1e6 * math.sqrt(2e-17 * pair), abs=0.01)
        # The OTA is seen with -0.5 at the sample and 3.5 at the hold: 4.1e-17 of density in all,
        # from 4.1e-17 / (0.5^2 + 3.5^2) of source
        source = 4.1e-17 / 12.5
        # Above 1 / DELAY the two instants add in power, below it in amplitude; the band is
        # almost all above, so the figure sits between the two
        held_power = 1e-17 * pair + source * 12.5 * pair
        assert figures[f"held_{label}_uv"] == pytest.approx(1e6 * math.sqrt(held_power), rel=2e-3)

    reset = 2 * 1.380649e-23 * KELVIN * (0.8e-12 + CP_RESET) / 0.8e-12 ** 2
    assert figures["reset_uv"] == pytest.approx(1e6 * math.sqrt(reset), abs=0.01)
    sampling = 2 * 16 * 1.380649e-23 * KELVIN * PLATE / 0.8e-12 ** 2
    assert figures["sampling_uv"] == pytest.approx(1e6 * math.sqrt(sampling), abs=0.01)
    assert figures["cp_ff"] == pytest.approx(400, abs=0.01)
    assert figures["plate_ff"] == pytest.approx(1e15 * PLATE, abs=0.01)
    terms = ["sampled_1ms_uv", "held_1ms_uv", "vref_1ms_uv", "bias_1ms_uv", "reset_uv", "sampling_uv"]
    assert figures["pair_1ms_uv"] == pytest.approx(math.sqrt(sum(figures[name] ** 2 for name in terms)), rel=1e-4)
    assert figures["noise_uv"] == max(figures["pair_1ms_uv"], figures["pair_5us_uv"])


@pytest.mark.parametrize("plate, expected", [(120e-15, 157.6), (100e-15, 143.9)])
def test_sampling_known_answer(tmp_path, measure, plate, expected):
    # Sixteen plate nodes of 100 fF and 20 fF of parasitic into 800 fF at 300 K, and the same
    # without the parasitic
    result = measure("noise", Bench(tmp_path, range_high=0, plate=plate, kelvin=300.0).write())
    assert result.returncode == 0, result.stderr
    assert result.figures["sampling_uv"] == pytest.approx(expected, abs=0.05)


def test_shared_vref_in_the_low_range(tmp_path, measure):
    # Slow noise on vref alone, 1 uV/rtHz below 2 kHz: the pair 1 ms apart sees it at gain 1 in
    # the low range, and in the high range only through the 187.5 ns between the two instants
    slow = np.where(GRID < 2e3, 1e-12, 1e-30)
    zero = np.full_like(GRID, 1e-40)
    figures = {}
    for range_high in (0, 1):
        cf = cf_of(range_high)
        bench = Bench(tmp_path / str(range_high), range_high,
                      held={OTA: zero, SWITCH: zero, REPLICA: (1 + CP / cf) ** 2 * slow, BIAS: zero},
                      sampled={FOLLOWER: zero, DIODE: zero, PIXEL_RESET: zero, RESET: zero, SWITCH: zero,
                               REPLICA: ((16 * CS + CP) / cf) ** 2 * slow, BIAS: zero, OTA: zero})
        bench.folder.mkdir()
        result = measure("noise", bench.write(), "--spacing", "1e-3")
        assert result.returncode == 0, result.stderr
        figures[range_high] = result.figures["vref_1ms_uv"]
    frequency = noise.refined_grid(GRID)
    expected = noise.integrate(frequency, noise.refine_density(GRID, frequency, slow), noise.pair_terms(1e-3))
    assert figures[0] == pytest.approx(1e6 * math.sqrt(expected), rel=2e-3)
    assert figures[1] < 1e-2 * figures[0]


def test_spacing_order(tmp_path, measure):
    folder = Bench(tmp_path).write()
    first = measure("noise", folder, "--spacing", "5e-6", "--spacing", "1e-3")
    second = measure("noise", folder, "--spacing", "1e-3", "--spacing", "5e-6")
    assert first.returncode == 0 and second.returncode == 0
    assert first.figures["noise_uv"] == second.figures["noise_uv"]
    assert first.figures["noise_uv"] == max(first.figures["pair_5us_uv"], first.figures["pair_1ms_uv"])


@pytest.mark.parametrize("skip", ["cells", "circuit", "held", "sampled", "vref_held", "vbn_sample", "ota_held"])
def test_missing_file_fails(tmp_path, measure, failed, skip):
    failed(measure("noise", Bench(tmp_path).write(skip=(skip,))))


@pytest.mark.parametrize("name, drop", [("noise_held.raw", 8), ("noise_sampled.raw", 1), ("response_vbn_held.raw", 16)])
def test_truncated_file_fails(tmp_path, measure, failed, name, drop):
    folder = Bench(tmp_path).write()
    data = (folder / name).read_bytes()
    (folder / name).write_bytes(data[:-drop])
    failed(measure("noise", folder))


def test_garbled_circuit_file_fails(tmp_path, measure, failed):
    folder = Bench(tmp_path).write()
    (folder / "noise_circuit.txt").write_text("kelvin 300\nrange_high 0\ncs 1e-13\ncf 8e-13\ncp 4e-13\ncp_reset\n")
    failed(measure("noise", folder))


def test_devices_that_miss_the_total_fail(tmp_path, measure, failed):
    bench = Bench(tmp_path)
    folder = bench.write()
    data = bytearray((folder / "noise_held.raw").read_bytes())
    # The file ends with one device's density at 10 GHz, then its part, which is not summed
    data[-16:-8] = np.float64(1e-3).tobytes()
    (folder / "noise_held.raw").write_bytes(bytes(data))
    failed(measure("noise", folder))


def test_missing_sampling_switch_fails(tmp_path, measure, failed):
    bench = Bench(tmp_path)
    del bench.sampled[SAMPLING[5]]
    failed(measure("noise", bench.write()))


def test_extracted_cells_read_alike(tmp_path, measure):
    """Extraction renumbers the devices; the switches are the same ones by their terminals."""
    names = {"xmtopn": "x10", "xmtopp": "x8", "xmtopref": "x1", "xmbotref": "x11", "xmbotvg": "x2",
             "xmbotdum": "x15", "xmresetn": "x3", "xmresetp": "x0", "xmbvg": "x5"}
    (tmp_path / "schematic").mkdir()
    schematic = measure("noise", Bench(tmp_path / "schematic").write())

    (tmp_path / "extracted").mkdir()
    bench = Bench(tmp_path / "extracted")
    cells = CELLS
    for old, new in names.items():
        cells = re.sub(rf"^{old.upper()} ", f"{new.upper()} ", cells, flags=re.MULTILINE)
    bench.sampled = {re.sub(r"\.(xm\w+)\.m", lambda match: f".{names.get(match.group(1), match.group(1))}.m", name)
                     if "xintegrator" in name else name: density for name, density in bench.sampled.items()}
    bench.held = {re.sub(r"\.(xm\w+)\.m", lambda match: f".{names.get(match.group(1), match.group(1))}.m", name)
                  if "xintegrator" in name else name: density for name, density in bench.held.items()}
    folder = bench.write()
    (folder / "cells.spice").write_text(cells)
    extracted = measure("noise", folder)
    assert schematic.returncode == 0 and extracted.returncode == 0
    assert extracted.figures["noise_uv"] == schematic.figures["noise_uv"]


def test_cells_given_apart(tmp_path, measure):
    (tmp_path / "run").mkdir()
    folder = Bench(tmp_path / "run").write(skip=("cells",))
    (tmp_path / "netlist.spice").write_text(CELLS)
    result = measure("noise", folder, "--cells", str(tmp_path / "netlist.spice"))
    assert result.returncode == 0, result.stderr


def test_branch_without_its_dummy_fails(tmp_path, measure, failed):
    folder = Bench(tmp_path).write()
    cells = (folder / "cells.spice").read_text()
    (folder / "cells.spice").write_text(re.sub(r"^XMBOTDUM .*\n", "", cells, flags=re.MULTILINE))
    failed(measure("noise", folder))


def test_plate_below_cs_fails(tmp_path, measure, failed):
    failed(measure("noise", Bench(tmp_path, plate=0.9 * CS).write()))


def test_missing_photodiode_fails(tmp_path, measure, failed):
    bench = Bench(tmp_path)
    del bench.sampled[DIODE], bench.sampled[PIXEL_RESET]
    failed(measure("noise", bench.write()))


def test_broken_charge_balance_fails(tmp_path, measure, failed):
    bench = Bench(tmp_path)
    vectors, columns = bench.responses["vref_held"]
    bench.responses["vref_held"] = (vectors, [columns[0] * 0.5, columns[1]])
    failed(measure("noise", bench.write()))


def test_real_plot_for_a_response_fails(tmp_path, measure, failed):
    folder = Bench(tmp_path).write()
    write_raw(folder / "response_ota_sample.raw", ["frequency", "v(sampled)"], [GRID, GRID * 0 + 1.0])
    failed(measure("noise", folder))
