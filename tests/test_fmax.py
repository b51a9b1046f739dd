import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "records"))

import fmax  # noqa: E402

CASES = ROOT / "tests" / "cases"


# SYNTHETIC SWEEP

def write_log(folder, points):
    """points: (corner, GHz, ratio) in any order, a ratio of None for a measure that found no edges."""
    lines = ["== a line of another kind"]
    for corner, frequency, ratio in points:
        head = f"fast {corner} fin={frequency}g periods=16.0: "
        if ratio is None:
            lines.append(head + "the measure t_last found nothing, and other figures rest on it; see run.log")
        else:
            lines.append(head + f"t_first=3.5e-08, t_last=6.4e-08, ratio={ratio}")
    path = folder / "run.log"
    path.write_text("\n".join(lines) + "\n")
    return path


def sweep(folder, points, corners=("ss_hot",), frequencies=(1.0, 1.1, 1.2, 1.3)):
    return fmax.evaluate(fmax.read_points(write_log(folder, points)), list(corners), list(frequencies))


# KNOWN ANSWERS

def test_highest_dividing_point_below_the_first_failure(tmp_path):
    points = [("ss_hot", 1.0, 8.0002), ("ss_hot", 1.1, 8.0001), ("ss_hot", 1.2, 12.0), ("ss_hot", 1.3, 8.0)]
    assert sweep(tmp_path, points)["ss_hot"] == (1.1, 1.2)


def test_a_stopped_divider_fails(tmp_path):
    points = [("ss_hot", 1.0, 8.0), ("ss_hot", 1.1, 8.0), ("ss_hot", 1.2, 8.0), ("ss_hot", 1.3, None)]
    assert sweep(tmp_path, points)["ss_hot"] == (1.2, 1.3)


def test_ratio_of_half_or_double_fails(tmp_path):
    points = [("ss_hot", 1.0, 8.0), ("ss_hot", 1.1, 4.0), ("ss_hot", 1.2, 16.0), ("ss_hot", 1.3, 8.0)]
    assert sweep(tmp_path, points)["ss_hot"] == (1.0, 1.1)


def test_order_of_lines_and_corners(tmp_path):
    points = [("ss_cold", 1.3, 8.0), ("ss_hot", 1.2, 8.0), ("ss_cold", 1.0, 8.0), ("ss_hot", 1.0, 8.0),
              ("ss_cold", 1.2, 8.0), ("ss_hot", 1.1, 8.0), ("ss_cold", 1.1, 8.0), ("ss_hot", 1.3, None),
              ("ss_hot", 1.4, None), ("ss_cold", 1.4, None)]
    results = sweep(tmp_path, points, corners=("ss_hot", "ss_cold"), frequencies=(1.4, 1.0, 1.3, 1.1, 1.2))
    assert results["ss_hot"] == (1.2, 1.3)
    assert results["ss_cold"] == (1.3, 1.4)


def test_netlist_kind(tmp_path):
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists" / "coqdiv8_core.spice").write_text("")
    assert fmax.read_netlist(tmp_path) == "extracted"
    (tmp_path / "netlists" / "coqdiv8_core.schematic.spice").write_text("")
    assert fmax.read_netlist(tmp_path) == "schematic"


# FAILURES

def test_lowest_point_failing_is_an_error(tmp_path):
    with pytest.raises(fmax.SweepError, match="lowest"):
        sweep(tmp_path, [("ss_hot", 1.0, 12.0), ("ss_hot", 1.1, 8.0), ("ss_hot", 1.2, 8.0), ("ss_hot", 1.3, 8.0)])


def test_sweep_with_no_failing_end_is_an_error(tmp_path):
    with pytest.raises(fmax.SweepError, match="no failing end"):
        sweep(tmp_path, [("ss_hot", f, 8.0) for f in (1.0, 1.1, 1.2, 1.3)])


def test_missing_point_is_an_error(tmp_path):
    with pytest.raises(fmax.SweepError, match="no line"):
        sweep(tmp_path, [("ss_hot", 1.0, 8.0), ("ss_hot", 1.1, 8.0), ("ss_hot", 1.3, 12.0)])


def test_crashed_point_is_an_error(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("fast ss_hot fin=1.0g periods=16.0: ngspice had not finished after 30 minutes; see run.log\n")
    with pytest.raises(fmax.SweepError, match="no ratio"):
        fmax.read_points(path)


def test_missing_files_fail(tmp_path):
    with pytest.raises(fmax.SweepError, match="missing"):
        fmax.read_points(tmp_path / "run.log")
    with pytest.raises(fmax.SweepError, match="no netlist"):
        fmax.read_netlist(tmp_path)


def test_garbled_file_fails():
    with pytest.raises(fmax.SweepError, match="not a number"):
        fmax.read_points(CASES / "fmax_garbled_run.log")


def test_command_line_exits_non_zero_on_bad_input(tmp_path):
    argv = ["fmax.py", "--run", str(tmp_path), "--log", str(tmp_path / "none.log"), "--corners", "ss_hot",
            "--frequencies", "1.0g,1.1g", "--command", "make fmax", "--out", str(tmp_path / "fmax.md")]
    assert fmax.main(argv) == 1
    assert not (tmp_path / "fmax.md").exists()
