#!/usr/bin/env python3
"""Additive phase-noise floor of the input path, estimated from .noise of each stage."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

CARRIER_HZ = 1e9
BAND_HZ = (10e6, 10e9)
SETTLE_S = 7e-9           # transient samples before this are start-up
BIAS_TOLERANCE_V = 0.05   # the amplifier sits 10 mV off by design, a latched pair 400 mV or more

# Stage, spectrum file, transient column, bias-file name of its crossing level
# (None: the CK/CKB crossing taken from the waveforms), bias-file name of its
# operating point in the .noise set-up
STAGES = (
    ("amp", "noise_amp.txt", "path_amp", "trip_shared_v", "op_amp"),
    ("shared", "noise_n1.txt", "path_n1", "trip_pre_v", "op_n1"),
    ("pre", "noise_n2.txt", "path_n2", "trip_drive_v", "op_n2"),
    ("drive", "noise_ck.txt", "path_ck", None, "op_ck"),
)


class MeasureError(Exception):
    pass


# READERS

def read_columns(path, names):
    """A wrdata file with a header line; returns the named columns."""
    if not path.is_file():
        raise MeasureError(f"{path.name} is missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasureError(f"{path.name} is empty")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path.name} has no column {', '.join(missing)}")
    try:
        rows = [[float(word) for word in line.split()] for line in lines[1:] if line.strip()]
    except ValueError as error:
        raise MeasureError(f"{path.name} holds a value that is not a number ({error})") from None
    if len(rows) < 2 or any(len(row) != len(header) for row in rows):
        raise MeasureError(f"{path.name} has too few rows or ragged rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path.name} holds a value that is not finite")
    return [data[:, header.index(name)] for name in names]


def read_values(path, names):
    """Lines of the form 'plot.name = number' written by ngspice print."""
    if not path.is_file():
        raise MeasureError(f"{path.name} is missing")
    values = {}
    for line in path.read_text().splitlines():
        match = re.match(r"\s*([\w.]+)\s*=\s*(\S+)\s*$", line)
        if not match:
            continue
        try:
            values[match[1].split(".")[-1]] = float(match[2])
        except ValueError:
            raise MeasureError(f"{path.name}: {match[1]} is not a number") from None
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise MeasureError(f"{path.name} has no value for {', '.join(missing)}")
    return values


# ARITHMETIC

def integrated_rms(frequency, density):
    """RMS voltage of a density in V/sqrt(Hz) over BAND_HZ."""
    low, high = BAND_HZ
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("noise frequencies do not increase")
    if frequency[0] > low * 1.001 or frequency[-1] < high * 0.999:
        raise MeasureError("noise spectrum does not cover 10 MHz to 10 GHz")
    if np.any(density < 0):
        raise MeasureError("negative noise density")
    inside = (frequency >= low * 0.999) & (frequency <= high * 1.001)
    power = density[inside] ** 2
    band = frequency[inside]
    return math.sqrt(float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(band))))


def crossings(time, value, level):
    """Times, slopes and directions where value passes level after SETTLE_S."""
    above = value - level
    index = np.where((time[:-1] >= SETTLE_S) & (np.sign(above[:-1]) != np.sign(above[1:]))
                     & (above[1:] != 0))[0]
    slope = (value[index + 1] - value[index]) / (time[index + 1] - time[index])
    return index, slope


def edge_slew(slopes, name):
    """Slew of the slower edge in V/s."""
    rising = slopes[slopes > 0]
    falling = -slopes[slopes < 0]
    if len(rising) < 2 or len(falling) < 2:
        raise MeasureError(f"{name} has fewer than two rising and two falling crossings after settling")
    return min(float(np.mean(rising)), float(np.mean(falling)))


def pair_crossing(time, ck, ckb):
    """Mean CK voltage where CK meets CKB, and the CK slopes there."""
    index, _ = crossings(time, ck - ckb, 0.0)
    if len(index) < 4:
        raise MeasureError("CK and CKB cross fewer than four times after settling")
    difference = ck - ckb
    fraction = difference[index] / (difference[index] - difference[index + 1])
    level = ck[index] + fraction * (ck[index + 1] - ck[index])
    slope = (ck[index + 1] - ck[index]) / (time[index + 1] - time[index])
    return float(np.mean(level)), slope


def floor_dbc_hz(sigma_s):
    return 10 * math.log10((2 * math.pi * CARRIER_HZ) ** 2 * sigma_s ** 2 / CARRIER_HZ)


def evaluate(folder):
    folder = Path(folder)
    columns = ["time"] + [stage[2] for stage in STAGES] + ["path_ckb"]
    time, *waves = read_columns(folder / "noise_tran.txt", columns)
    wave = dict(zip(columns[1:], waves))
    if np.any(np.diff(time) <= 0):
        raise MeasureError("noise_tran.txt: time does not increase")

    levels = [stage[3] for stage in STAGES if stage[3]]
    bias = read_values(folder / "noise_bias.txt", levels + [stage[4] for stage in STAGES])
    resistor = read_values(folder / "noise_rf.txt", ["onoise_total", "rf_noise"])
    if resistor["rf_noise"] <= 0:
        raise MeasureError("the feedback resistor makes no noise in .noise")

    results = {}
    offsets = []
    variance = 0.0
    for name, spectrum, column, level_name, op_name in STAGES:
        frequency, density = read_columns(folder / spectrum, ["frequency", "onoise_spectrum"])
        rms = integrated_rms(frequency, density)
        if level_name:
            level = bias[level_name]
            _, slopes = crossings(time, wave[column], level)
        else:
            level, slopes = pair_crossing(time, wave["path_ck"], wave["path_ckb"])
        slew = edge_slew(slopes, column)
        sigma = rms / slew
        variance += sigma ** 2
        offsets.append(abs(bias[op_name] - level))
        results[name] = (rms, slew, sigma)
    return results, math.sqrt(variance), max(offsets)


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: give the run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        results, jitter, offset = evaluate(folder)
    except MeasureError as error:
        print(f"error: noise floor not measured: {error}", file=sys.stderr)
        return 1

    print("Estimate from .noise of each stage at its switching point, not a periodic noise analysis")
    for name, (rms, slew, sigma) in results.items():
        print(f"noise_{name}_uv = {rms * 1e6:.4g}")
        print(f"slew_{name}_v_ns = {slew * 1e-9:.4g}")
        print(f"sigma_{name}_fs = {sigma * 1e15:.4g}")
    print(f"bias_offset_mv = {offset * 1e3:.4g}")
    if offset > BIAS_TOLERANCE_V:
        print(f"error: a stage's operating point is {offset * 1e3:.0f} mV from its crossing voltage "
              f"(limit {BIAS_TOLERANCE_V * 1e3:.0f} mV), so its .noise does not describe the switching point",
              file=sys.stderr)
        return 1
    print(f"jitter_fs = {jitter * 1e15:.4g}")
    print(f"floor_dbc_hz = {floor_dbc_hz(jitter):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
