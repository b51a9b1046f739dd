import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "run.py"
CASES = ROOT / "tests" / "cases"

# Loaded under its own name, so that no other run.py on the path can shadow it.
spec = importlib.util.spec_from_file_location("flow_run", SCRIPT)
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)


def case(name):
    return (CASES / name).read_text()


# FLOW SETTINGS

def test_settings_known_answer():
    found = flow_run.flow_variables(case("flow_settings.log"), ("CORNERS", "REPORTS_DIR"))
    assert found["CORNERS"] == "slow fast"
    assert found["REPORTS_DIR"] == "/project/build/flow/reports/sky130hd/coqdiv8_counter/base"


def test_settings_missing_name_fails():
    with pytest.raises(flow_run.FlowError, match="SLOW_LIB_FILES"):
        flow_run.flow_variables(case("flow_settings.log"), ("CORNERS", "SLOW_LIB_FILES"))


def test_settings_empty_value_fails():
    with pytest.raises(flow_run.FlowError, match="FAST_LIB_FILES"):
        flow_run.flow_variables("FAST_LIB_FILES: \n", ("FAST_LIB_FILES",))


# ROUTE VIOLATIONS

def test_route_clean_is_zero():
    assert flow_run.route_violations(case("flow_route_clean.rpt"), case("flow_route_clean.json")) == 0


def test_route_three_violations():
    assert flow_run.route_violations(case("flow_route_three.rpt"), case("flow_route_three.json")) == 3


def test_route_report_and_metrics_disagree_fails():
    with pytest.raises(flow_run.FlowError, match="lists 3 violations"):
        flow_run.route_violations(case("flow_route_three.rpt"), case("flow_route_clean.json"))
    with pytest.raises(flow_run.FlowError, match="lists 0 violations"):
        flow_run.route_violations(case("flow_route_clean.rpt"), case("flow_route_three.json"))


def test_route_garbled_report_fails():
    with pytest.raises(flow_run.FlowError, match="not part of a violation"):
        flow_run.route_violations(case("flow_route_garbled.rpt"), case("flow_route_three.json"))


def test_route_cut_metrics_fail():
    with pytest.raises(flow_run.FlowError, match="not JSON"):
        flow_run.route_violations(case("flow_route_clean.rpt"), case("flow_route_cut.json"))


def test_route_metrics_without_count_fail():
    with pytest.raises(flow_run.FlowError, match="no count"):
        flow_run.route_violations(case("flow_route_clean.rpt"), '{"detailedroute__route__net": 125}')
    with pytest.raises(flow_run.FlowError, match="no count"):
        flow_run.route_violations(case("flow_route_clean.rpt"), '{"detailedroute__route__drc_errors": "0"}')


def test_route_missing_report_fails(tmp_path):
    with pytest.raises(flow_run.FlowError, match="no route report"):
        flow_run.read(tmp_path / "5_route_drc.rpt", "route report")


# SLACK AT ONE CORNER

def test_corner_slacks_known_answer():
    setup, hold = flow_run.corner_slacks(case("flow_sta_slow.log"))
    assert setup == pytest.approx(1.6387, abs=1e-4)
    assert hold == pytest.approx(0.6267, abs=1e-4)


def test_corner_slacks_keep_sign():
    setup, hold = flow_run.corner_slacks("setup_slack -0.25\nhold_slack -1.5e-2\n")
    assert (setup, hold) == (-0.25, -0.015)


def test_corner_slacks_missing_hold_fails():
    with pytest.raises(flow_run.FlowError, match="no hold_slack"):
        flow_run.corner_slacks(case("flow_sta_no_hold.log"))


def test_corner_slacks_garbled_fails():
    with pytest.raises(flow_run.FlowError, match="not a number"):
        flow_run.corner_slacks(case("flow_sta_garbled.log"))


def test_corner_slacks_untimed_fails():
    with pytest.raises(flow_run.FlowError, match="no path was timed"):
        flow_run.corner_slacks(case("flow_sta_untimed.log"))


def test_corner_slacks_twice_fails():
    with pytest.raises(flow_run.FlowError, match="twice"):
        flow_run.corner_slacks("setup_slack 1.0\nhold_slack 0.2\nsetup_slack 0.5\n")


# WORST OVER CORNERS

@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_slacks_in_either_order(order):
    slacks = {"slow": (1.64, 0.63), "fast": (3.50, 0.16)}
    assert flow_run.worst_slacks({corner: slacks[corner] for corner in order}) == (1.64, 0.16)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_slacks_negative_wins(order):
    slacks = {"slow": (-0.30, 0.63), "fast": (0.20, -0.05)}
    assert flow_run.worst_slacks({corner: slacks[corner] for corner in order}) == (-0.30, -0.05)


def test_worst_slacks_without_corners_fails():
    with pytest.raises(flow_run.FlowError):
        flow_run.worst_slacks({})


# SCRIPT

def test_script_without_flow_home_fails():
    environment = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    done = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "FLOW_HOME is not set" in done.stderr
    assert not re.search(r"^\s*\w+\s*=", done.stdout + done.stderr, re.M)
