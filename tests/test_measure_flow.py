"""Tests of measure.flow on report excerpts of a routed run."""

from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"

# Clock pin net of 5.441 fF charged at 8 MHz from 1.8 V
CLOCK_PIN_W = 5.441e-15 * 1.8 ** 2 * 8e6


def arguments(**changed):
    files = {
        "slow": CASES / "flow_timing_slow.log",
        "fast": CASES / "flow_timing_fast.log",
        "route_log": CASES / "flow_route.log",
        "route_drc": CASES / "flow_route_drc.rpt",
        "antennas": CASES / "flow_antennas.log",
        "feol_drc": CASES / "flow_feol_drc.lyrdb",
        "active": CASES / "flow_power_active.log",
        "sleep": CASES / "flow_power_sleep.log",
    }
    files.update(changed)
    return ["--timing", f"slow={files['slow']}", "--timing", f"fast={files['fast']}",
            "--route-log", files["route_log"], "--route-drc", files["route_drc"],
            "--antennas", files["antennas"], "--feol-drc", files["feol_drc"],
            "--active", files["active"], "--sleep", files["sleep"]]


def edited(tmp_path, case, old, new):
    text = (CASES / case).read_text()
    assert old in text
    path = tmp_path / case
    path.write_text(text.replace(old, new))
    return path


def test_known_figures(measure):
    result = measure("flow", *arguments())
    assert result.returncode == 0, result.stderr
    figures = result.figures
    assert figures["setup_slack_slow_ns"] == pytest.approx(34.3115)
    assert figures["hold_slack_fast_ns"] == pytest.approx(0.2006)
    assert figures["setup_slack_ns"] == pytest.approx(34.3115)
    assert figures["hold_slack_ns"] == pytest.approx(0.2006)
    assert figures["route_violations"] == 2
    assert figures["antenna_violations"] == 1
    assert figures["violations"] == 3
    assert figures["feol_drc"] == 1
    assert figures["active_mw"] == pytest.approx(1e3 * (5.796006e-05 + CLOCK_PIN_W), abs=2e-5)
    assert figures["sleep_ua"] == pytest.approx(1e6 * (2.316234e-07 + CLOCK_PIN_W) / 1.8, abs=2e-4)
    assert figures["cells"] == 548


def test_worst_corner_in_either_order(measure, tmp_path):
    slow_worse_hold = edited(tmp_path, "flow_timing_slow.log", "worst slack min 0.8609", "worst slack min -0.0500")
    fast_worse_setup = edited(tmp_path, "flow_timing_fast.log", "worst slack max 36.3521", "worst slack max 12.5000")
    for slow, fast in ((slow_worse_hold, fast_worse_setup), (fast_worse_setup, slow_worse_hold)):
        result = measure("flow", *arguments(slow=slow, fast=fast))
        assert result.returncode == 0, result.stderr
        assert result.figures["setup_slack_ns"] == pytest.approx(12.5)
        assert result.figures["hold_slack_ns"] == pytest.approx(-0.05)


def test_route_count_from_log_or_report(measure, tmp_path):
    empty = tmp_path / "empty.rpt"
    empty.write_text("")
    clean = measure("flow", *arguments(route_drc=empty))
    assert clean.figures["route_violations"] == 0

    # The log's last count wins where the report holds fewer
    unfinished = edited(tmp_path, "flow_route.log", "Number of violations = 0.", "Number of violations = 7.")
    result = measure("flow", *arguments(route_log=unfinished))
    assert result.figures["route_violations"] == 7
    assert result.figures["violations"] == 8


@pytest.mark.parametrize("case, old, new", [
    ("flow_timing_fast.log", "worst slack min 0.2006", "worst slack min"),
    ("flow_timing_slow.log", "worst slack max 34.3115\n", ""),
    ("flow_route.log", "Number of violations", "Violations"),
    ("flow_antennas.log", "Found 1 net violations.", "Found some net violations."),
    ("flow_feol_drc.lyrdb", "</report-database>", ""),
    ("flow_power_sleep.log", "unannotated     0", "unannotated    12"),
    ("flow_power_active.log", "2.262427e-09 5.796006e-05", "2.262427e-09 2.898003e-05"),
    ("flow_power_active.log", " Total capacitance", " Capacitance"),
    ("flow_power_sleep.log", "Logic cells: 548\n", ""),
])
def test_garbled_report_fails(measure, failed, tmp_path, case, old, new):
    key = {"flow_timing_fast.log": "fast", "flow_timing_slow.log": "slow", "flow_route.log": "route_log",
           "flow_antennas.log": "antennas", "flow_feol_drc.lyrdb": "feol_drc",
           "flow_power_sleep.log": "sleep", "flow_power_active.log": "active"}[case]
    failed(measure("flow", *arguments(**{key: edited(tmp_path, case, old, new)})))


def test_missing_report_fails(measure, failed, tmp_path):
    failed(measure("flow", *arguments(sleep=tmp_path / "absent.log")))
    failed(measure("flow", *arguments(route_drc=tmp_path / "absent.rpt")))
