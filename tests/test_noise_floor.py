import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "meas"))

import noise_floor  # noqa: E402

SCRIPT = ROOT / "meas" / "noise_floor.py"
CASES = ROOT / "tests" / "cases"
VDD = 1.8
BAND = 10e9 - 10e6


# SYNTHETIC RUN FOLDER

def trapezoid(time, rise_v_ns, fall_v_ns, delay=0.0):
    """1 GHz full-swing trapezoid with the given edge rates."""
    rise = VDD / rise_v_ns * 1e-9
    fall = VDD / fall_v_ns * 1e-9
    high = (1e-9 - rise - fall) / 2
    corners = np.array([0, rise, rise + high, rise + high + fall, 1e-9])
    levels = np.array([0, VDD, VDD, 0, 0])
    return np.interp((time - delay) % 1e-9, corners, levels)


def write_spectrum(path, rms, frequency=None):
    if frequency is None:
        frequency = np.logspace(7, 10, 151)
    density = np.full_like(frequency, rms / math.sqrt(BAND))
    lines = [" frequency         onoise_spectrum"]
    lines += [f" {f:.10e}  {d:.10e}" for f, d in zip(frequency, density)]
    path.write_text("\n".join(lines) + "\n")


def make_run(folder, rms=None, slews=None, offsets=None, rbody=1e-4):
    """Writes the files of one noise run.

    rms: output noise of each stage in V. slews: (rise, fall) in V/ns of each
    node. offsets: operating point minus crossing voltage of each node in V.
    """
    stages = ["amp", "shared", "pre", "drive"]
    rms = {**dict.fromkeys(stages, 1e-3), **(rms or {})}
    slews = {**dict.fromkeys(stages, (20.0, 20.0)), **(slews or {})}
    offsets = {**dict.fromkeys(stages, 0.0), **(offsets or {})}

    time = np.arange(0, 12e-9 + 0.5e-12, 1e-12)
    columns = {
        "path_amp": trapezoid(time, *slews["amp"]),
        "path_n1": trapezoid(time, *slews["shared"]),
        "path_n2": trapezoid(time, *slews["pre"]),
        "path_ck": trapezoid(time, *slews["drive"]),
    }
    # CKB is the complement of CK, so the pair crosses at vdd/2 on each edge
    columns["path_ckb"] = VDD - columns["path_ck"]
    header = " time " + " ".join(columns)
    rows = [f" {t:.10e} " + " ".join(f"{columns[name][i]:.10e}" for name in columns)
            for i, t in enumerate(time)]
    (folder / "noise_tran.txt").write_text(header + "\n" + "\n".join(rows) + "\n")

    levels = {"trip_shared_v": 0.85, "trip_pre_v": 0.87, "trip_drive_v": 0.83}
    operating = {
        "op_amp": levels["trip_shared_v"] + offsets["amp"],
        "op_n1": levels["trip_pre_v"] + offsets["shared"],
        "op_n2": levels["trip_drive_v"] + offsets["pre"],
        "op_ck": VDD / 2 + offsets["drive"],
    }
    lines = [f"op1.op1.{name} = {value:.10e}" for name, value in levels.items()]
    lines.append(f"tran1.tran1.cross_v = {VDD / 2:.10e}")
    lines += [f"op4.{name} = {value:.10e}" for name, value in operating.items()]
    (folder / "noise_bias.txt").write_text("\n".join(lines) + "\n")
    (folder / "noise_rf.txt").write_text(
        f"onoise_total = 1.4e-03\nrf_noise = {rbody:.10e}\n")

    for stage, name in zip(stages, ["noise_amp.txt", "noise_n1.txt", "noise_n2.txt", "noise_ck.txt"]):
        write_spectrum(folder / name, rms[stage])
    return folder


def run_script(folder):
    result = subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return result, figures


# KNOWN ANSWERS

def test_known_answer(tmp_path):
    # 1 mV over 20 V/ns is 50 fs a stage, 100 fs in all
    result, figures = run_script(make_run(tmp_path))
    assert result.returncode == 0, result.stderr
    for stage in ["amp", "shared", "pre", "drive"]:
        assert figures[f"sigma_{stage}_fs"] == pytest.approx(50, rel=1e-3)
        assert figures[f"noise_{stage}_uv"] == pytest.approx(1000, rel=1e-3)
        assert figures[f"slew_{stage}_v_ns"] == pytest.approx(20, rel=1e-3)
    assert figures["jitter_fs"] == pytest.approx(100, rel=1e-3)
    expected = 10 * math.log10((2 * math.pi * 1e9) ** 2 * 100e-15 ** 2 / 1e9)
    assert figures["floor_dbc_hz"] == pytest.approx(expected, abs=0.01)
    assert figures["bias_offset_mv"] == pytest.approx(0, abs=0.01)


def test_floor_of_159_fs_is_minus_150():
    assert noise_floor.floor_dbc_hz(159e-15) == pytest.approx(-150.0, abs=0.02)


def test_double_noise_doubles_sigma(tmp_path):
    _, figures = run_script(make_run(tmp_path, rms={"pre": 2e-3}))
    assert figures["sigma_pre_fs"] == pytest.approx(100, rel=1e-3)
    assert figures["sigma_amp_fs"] == pytest.approx(50, rel=1e-3)
    assert figures["jitter_fs"] == pytest.approx(math.sqrt(3 * 50 ** 2 + 100 ** 2), rel=1e-3)


def test_double_slew_halves_sigma(tmp_path):
    _, figures = run_script(make_run(tmp_path, slews={"amp": (40.0, 40.0)}))
    assert figures["sigma_amp_fs"] == pytest.approx(25, rel=1e-3)


def test_integration_of_a_sloped_spectrum():
    frequency = np.logspace(7, 10, 151)
    density = 1e-4 / np.sqrt(frequency)  # power falls as 1/f
    expected = 1e-4 * math.sqrt(math.log(1e3))
    assert noise_floor.integrated_rms(frequency, density) == pytest.approx(expected, rel=1e-3)


def test_band_outside_10m_to_10g_is_ignored():
    frequency = np.logspace(6, 11, 251)
    density = np.where((frequency >= 10e6) & (frequency <= 10e9), 1e-8, 1e-6)
    assert noise_floor.integrated_rms(frequency, density) == pytest.approx(1e-8 * math.sqrt(BAND), rel=2e-3)


# SLOWER EDGE AND WORST OFFSET, IN BOTH ORDERS

@pytest.mark.parametrize("rise, fall", [(30.0, 10.0), (10.0, 30.0)])
def test_slower_edge_is_used(tmp_path, rise, fall):
    _, figures = run_script(make_run(tmp_path, slews={"shared": (rise, fall), "drive": (rise, fall)}))
    assert figures["slew_shared_v_ns"] == pytest.approx(10, rel=1e-3)
    assert figures["slew_drive_v_ns"] == pytest.approx(10, rel=1e-3)
    assert figures["sigma_shared_fs"] == pytest.approx(100, rel=1e-3)


def test_edge_signs():
    time = np.arange(0, 12e-9, 1e-12)
    _, slopes = noise_floor.crossings(time, trapezoid(time, 20.0, 10.0), 0.9)
    assert slopes[slopes > 0] == pytest.approx(20e9, rel=1e-3)
    assert slopes[slopes < 0] == pytest.approx(-10e9, rel=1e-3)
    assert noise_floor.edge_slew(slopes, "wave") == pytest.approx(10e9, rel=1e-3)


@pytest.mark.parametrize("first, second", [("amp", "drive"), ("drive", "amp")])
def test_worst_offset_is_reported(tmp_path, first, second):
    _, figures = run_script(make_run(tmp_path, offsets={first: 0.010, second: -0.030}))
    assert figures["bias_offset_mv"] == pytest.approx(30, rel=1e-3)


def test_offset_past_tolerance_fails(tmp_path):
    # a latched output pair sits at a rail, far from the crossing voltage
    result, figures = run_script(make_run(tmp_path, offsets={"drive": 0.85}))
    assert result.returncode != 0
    assert "crossing voltage" in result.stderr
    assert "floor_dbc_hz" not in figures and "jitter_fs" not in figures


# MISSING AND GARBLED INPUTS

@pytest.mark.parametrize("name", ["noise_tran.txt", "noise_bias.txt", "noise_rf.txt", "noise_ck.txt"])
def test_missing_file_fails(tmp_path, name):
    make_run(tmp_path)
    (tmp_path / name).unlink()
    result, figures = run_script(tmp_path)
    assert result.returncode != 0
    assert name in result.stderr
    assert "floor_dbc_hz" not in figures


def test_garbled_transient_fails(tmp_path):
    make_run(tmp_path)
    (tmp_path / "noise_tran.txt").write_text((CASES / "noise_garbled_tran.txt").read_text())
    result, figures = run_script(tmp_path)
    assert result.returncode != 0
    assert "not a number" in result.stderr
    assert "floor_dbc_hz" not in figures


def test_truncated_spectrum_fails(tmp_path):
    make_run(tmp_path)
    write_spectrum(tmp_path / "noise_amp.txt", 1e-3, np.logspace(7, 9, 101))
    result, _ = run_script(tmp_path)
    assert result.returncode != 0
    assert "10 GHz" in result.stderr


def test_missing_bias_value_fails(tmp_path):
    make_run(tmp_path)
    text = (tmp_path / "noise_bias.txt").read_text()
    (tmp_path / "noise_bias.txt").write_text(text.replace("op_ck", "op_other"))
    result, _ = run_script(tmp_path)
    assert result.returncode != 0
    assert "op_ck" in result.stderr


def test_silent_resistor_fails(tmp_path):
    result, _ = run_script(make_run(tmp_path, rbody=0.0))
    assert result.returncode != 0
    assert "resistor" in result.stderr


def test_flat_node_fails(tmp_path):
    make_run(tmp_path)
    text = (tmp_path / "noise_bias.txt").read_text()
    # a crossing level above the swing leaves the node with no crossing
    text = re.sub(r"trip_pre_v = \S+", "trip_pre_v = 2.5", text)
    (tmp_path / "noise_bias.txt").write_text(text)
    result, _ = run_script(tmp_path)
    assert result.returncode != 0
    assert "crossings" in result.stderr


def test_no_folder_fails():
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
