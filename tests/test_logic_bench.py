"""The sequencer's testbench around the model, run through its script."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import patterns  # noqa: E402

CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "logic_bench.sh"
BENCH = ROOT / "benches" / "logic_bench.sv"

# Every awkward sequence stays in the bench, passing or not
SCENARIOS = (
    "frame_ace1_high_pins_moved", "frame_3c5a_low_pins_moved", "zero_seed", "start_while_busy",
    "sleep_in_idle", "start_during_sleep_in_idle", "start_a_clock_before_power_down_in_idle",
    "sleep_in_wake", "pulse_in_wake", "sleep_in_reset_pass", "sleep_in_signal_pass",
    "sleep_in_integrate", "start_during_sleep_in_integrate",
    "start_a_clock_before_power_down_in_integrate", "sleep_in_resume", "pulse_in_resume",
    "pulse_in_first_transfer_clock_high", "pulse_in_sample", "pulse_in_last_reset_transfer_clock_low",
    "pulse_in_signal_transfer_clock_low", "pulse_in_signal_hold_after_valid", "pulse_during_valid",
    "pulse_during_last_reset_valid", "reset_in_idle", "reset_in_wake", "reset_in_reset_pass",
    "reset_during_valid", "reset_in_integrate", "reset_in_resume", "reset_in_signal_pass",
    "reset_asleep", "reset_and_start_asleep_release_0.5", "reset_and_start_asleep_release_124.0",
)


def run_script(root, folder):
    for tool in ("sh", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    return subprocess.run(["sh", str(SCRIPT), str(folder)], cwd=root, capture_output=True, text=True,
                          timeout=300)


def figure(text, name):
    found = re.findall(rf"^{name} = (\d+)$", text, re.M)
    assert len(found) == 1, f"{name} printed {len(found)} times"
    return int(found[0])


def project_copy(folder, bench):
    for part in ("rtl", "model"):
        shutil.copytree(ROOT / part, folder / part)
    (folder / "benches").mkdir()
    shutil.copy(bench, folder / "benches" / "logic_bench.sv")
    return folder


@pytest.fixture(scope="module")
def output(tmp_path_factory):
    done = run_script(ROOT, tmp_path_factory.mktemp("logic_bench"))
    if done.returncode != 0:
        pytest.fail(f"the bench's script exited with {done.returncode}:\n{done.stdout}{done.stderr}")
    return done.stdout


def test_bench_passes(output):
    assert figure(output, "failures") == 0
    assert figure(output, "unknown_outputs") == 0
    assert not re.search(r"^(fail|unknown output) at", output, re.M)


def test_every_scenario_runs(output):
    ran = re.findall(r"^scenario (\S+) at", output, re.M)
    assert [name for name in SCENARIOS if name not in ran] == []
    assert ran[-1] == "end"


@pytest.mark.parametrize("seed", (0xACE1, 0x3C5A, 0x0000, 0xFFFF))
def test_rows_agree_with_reference(output, seed):
    match = re.search(rf"^rows of seed 0x{seed:04x}:((?: [0-9a-f]{{4}}){{8}})$", output, re.M)
    assert match, f"no rows printed for seed 0x{seed:04x}"
    assert [int(word, 16) for word in match.group(1).split()] == patterns.rows(seed, 8)


def test_garbled_bench_fails(tmp_path):
    garbled = tmp_path / "garbled.sv"
    text = BENCH.read_text()
    garbled.write_text(text[: len(text) // 2])
    done = run_script(project_copy(tmp_path / "project", garbled), tmp_path / "out")
    assert done.returncode != 0
    assert "iverilog failed" in done.stderr


def test_missing_figure_fails(tmp_path):
    done = run_script(project_copy(tmp_path / "project", CASES / "logic_bench_one_figure.sv"), tmp_path / "out")
    assert done.returncode != 0
    assert "unknown_outputs" in done.stderr


def test_missing_folder_argument_fails():
    done = subprocess.run(["sh", str(SCRIPT)], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
