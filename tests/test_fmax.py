import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "records"))

import fmax  # noqa: E402

CASES = ROOT / "tests" / "cases"


# SYNTHETIC SWEEP

def write_run(folder, points, stopped=()):
    """points: (corner, GHz, ratio) in any order; stopped: (corner, GHz) whose measure found no edges."""
    (folder / "spec").mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"]
    lines += [f"divide_1g6,{corner} fin={frequency}g periods=16.0,{ratio},,extracted" for corner, frequency, ratio in points]
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    log = [f"fast {corner} fin={frequency}g periods=16.0: the measure t_last found nothing, and other figures rest on it"
           for corner, frequency in stopped]
    (folder / "run.log").write_text("\n".join(log) + "\n")
    return folder / "spec" / "values.csv", folder / "run.log"


def sweep(folder, points, stopped=(), corners=("ss_hot",), frequencies=(1.0, 1.1, 1.2, 1.3)):
    values, log = write_run(folder, points, stopped)
    return fmax.evaluate(fmax.read_ratios(values), fmax.read_stopped(log), list(corners), list(frequencies))


# KNOWN ANSWERS

def test_highest_dividing_point_below_the_first_failure(tmp_path):
    points = [("ss_hot", 1.0, 8.0002), ("ss_hot", 1.1, 8.0001), ("ss_hot", 1.2, 12.0), ("ss_hot", 1.3, 8.0)]
    assert sweep(tmp_path, points)["ss_hot"][:2] == (1.1, 1.2)


def test_a_stopped_divider_fails(tmp_path):
    points = [("ss_hot", 1.0, 8.0), ("ss_hot", 1.1, 8.0), ("ss_hot", 1.2, 8.0)]
    assert sweep(tmp_path, points, stopped=[("ss_hot", 1.3)])["ss_hot"][:2] == (1.2, 1.3)


def test_ratio_of_half_or_double_fails(tmp_path):
    points = [("ss_hot", 1.0, 8.0), ("ss_hot", 1.1, 4.0), ("ss_hot", 1.2, 16.0), ("ss_hot", 1.3, 8.0)]
    assert sweep(tmp_path, points)["ss_hot"][:2] == (1.0, 1.1)


def test_order_of_rows_and_corners(tmp_path):
    points = [("ss_cold", 1.3, 8.0), ("ss_hot", 1.2, 8.0), ("ss_cold", 1.0, 8.0), ("ss_hot", 1.0, 8.0),
              ("ss_cold", 1.2, 8.0), ("ss_hot", 1.1, 8.0), ("ss_cold", 1.1, 8.0)]
    results = sweep(tmp_path, points, stopped=[("ss_hot", 1.3), ("ss_hot", 1.4), ("ss_cold", 1.4)], corners=("ss_hot", "ss_cold"),
                    frequencies=(1.4, 1.0, 1.3, 1.1, 1.2))
    assert results["ss_hot"][:2] == (1.2, 1.3)
    assert results["ss_cold"][:2] == (1.3, 1.4)


# FAILURES

def test_lowest_point_failing_is_an_error(tmp_path):
    with pytest.raises(fmax.SweepError, match="lowest"):
        sweep(tmp_path, [("ss_hot", 1.0, 12.0), ("ss_hot", 1.1, 8.0), ("ss_hot", 1.2, 8.0), ("ss_hot", 1.3, 8.0)])


def test_sweep_with_no_failing_end_is_an_error(tmp_path):
    with pytest.raises(fmax.SweepError, match="no failing end"):
        sweep(tmp_path, [("ss_hot", f, 8.0) for f in (1.0, 1.1, 1.2, 1.3)])


def test_missing_point_is_an_error(tmp_path):
    with pytest.raises(fmax.SweepError, match="neither"):
        sweep(tmp_path, [("ss_hot", 1.0, 8.0), ("ss_hot", 1.1, 8.0), ("ss_hot", 1.3, 12.0)])


def test_missing_file_fails(tmp_path):
    with pytest.raises(fmax.SweepError, match="missing"):
        fmax.read_ratios(tmp_path / "values.csv")


def test_garbled_file_fails():
    with pytest.raises(fmax.SweepError, match="not a number"):
        fmax.read_ratios(CASES / "fmax_garbled_values.csv")


def test_command_line_exits_non_zero_on_bad_input(tmp_path):
    argv = ["fmax.py", "--run", str(tmp_path), "--log", str(tmp_path / "none.log"), "--corners", "ss_hot",
            "--frequencies", "1.0g,1.1g", "--command", "make fmax", "--out", str(tmp_path / "fmax.md")]
    assert fmax.main(argv) == 1
    assert not (tmp_path / "fmax.md").exists()
