import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "meas" / "pd_cycle.py"
VDD = 1.8
T_DOWN, T_UP = 20e-9, 120e-9


# SYNTHETIC RUN FOLDER

def square(time, period, start, stop=None):
    """Full-swing square wave of the given period between start and stop, low elsewhere."""
    phase = ((time - start) % period) / period
    wave = np.where(phase < 0.5, VDD, 0.0)
    wave[time < start] = 0.0
    if stop is not None:
        wave[time > stop] = 0.0
    return wave


def make_run(folder, modulus=8, resume=150e-9, runt_at=None):
    time = np.arange(0, 460e-9, 10e-12)
    wave = square(time, 8e-9, 0.0, T_DOWN) + square(time, modulus * 1e-9, T_UP + resume)
    if runt_at is not None:
        wave[(time > runt_at) & (time < runt_at + 1e-9)] = VDD
    lines = [" time v(div_out)"] + [f" {t:.10e} {v:.10e}" for t, v in zip(time, wave)]
    (folder / "pd_cycle.txt").write_text("\n".join(lines) + "\n")
    (folder / "pd_cycle_times.txt").write_text(f"t_down = {T_DOWN:.6e}\nt_up = {T_UP:.6e}\nmodulus = {modulus}\n")
    return folder


def run_script(folder):
    result = subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True,
                            env={"SIGNOFF_VDD": str(VDD), "PATH": "/usr/bin:/bin"})
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    return result, {name: float(value) for name, value in figures.items()}


# KNOWN ANSWERS

@pytest.mark.parametrize("modulus", [8, 9])
def test_resumes_after_known_delay(tmp_path, modulus):
    result, figures = run_script(make_run(tmp_path, modulus=modulus, resume=150e-9))
    assert result.returncode == 0, result.stderr
    assert figures["pd_crossings"] == 0
    assert figures["resume_ns"] == pytest.approx(150, abs=0.05)
    assert figures["ratio"] == pytest.approx(modulus, abs=0.01)  # 10 ps samples


def test_edge_during_power_down_is_counted(tmp_path):
    result, figures = run_script(make_run(tmp_path, runt_at=60e-9))
    assert result.returncode == 0, result.stderr
    assert figures["pd_crossings"] == 2


# BAD INPUT

def test_no_resume_fails(tmp_path):
    folder = make_run(tmp_path, resume=400e-9)
    result, figures = run_script(folder)
    assert result.returncode == 1
    assert "does not resume" in result.stderr
    assert not figures


def test_missing_wave_fails(tmp_path):
    folder = make_run(tmp_path)
    (folder / "pd_cycle.txt").unlink()
    result, _ = run_script(folder)
    assert result.returncode == 1
    assert "pd_cycle.txt is missing" in result.stderr


def test_garbled_times_fail(tmp_path):
    folder = make_run(tmp_path)
    (folder / "pd_cycle_times.txt").write_text("t_down = 2e-8\nt_up is late\n")
    result, _ = run_script(folder)
    assert result.returncode == 1
    assert "unreadable line" in result.stderr


def test_missing_supply_fails(tmp_path):
    folder = make_run(tmp_path)
    result = subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin"})
    assert result.returncode == 2
