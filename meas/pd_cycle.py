#!/usr/bin/env python3
"""DIV_OUT through a power-down cycle: quiet while PD is high, and when division resumes after PD falls."""

import os
import re
import sys
from pathlib import Path

import numpy as np

QUIET_AFTER_S = 5e-9      # DIV_OUT may finish the edge under way when PD rises
TOLERANCE = 0.05          # input periods, a period counts as whole within this
PERIODS = 4               # whole periods in a row that count as dividing
INPUT_HZ = 1e9


class MeasureError(Exception):
    pass


def read_times(path):
    if not path.is_file():
        raise MeasureError(f"{path.name} is missing")
    values = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise MeasureError(f"{path.name}: unreadable line {line.strip()[:60]!r}")
        values[match[1]] = float(match[2])
    for name in ("t_down", "t_up", "modulus"):
        if name not in values:
            raise MeasureError(f"{path.name} has no {name}")
    return values


def read_wave(path):
    if not path.is_file():
        raise MeasureError(f"{path.name} is missing")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path.name}: {error}") from None
    if data.shape[1] < 2 or len(data) < 100:
        raise MeasureError(f"{path.name} holds no waveform")
    time, wave = data[:, 0], data[:, 1]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path.name}: time does not increase")
    return time, wave


def crossings(time, wave, level, rising):
    below = wave < level
    index = np.where(below[:-1] & ~below[1:] if rising else ~below[:-1] & below[1:])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def evaluate(folder, vdd):
    times = read_times(folder / "pd_cycle_times.txt")
    time, wave = read_wave(folder / "pd_cycle.txt")
    down, up, modulus = times["t_down"], times["t_up"], times["modulus"]
    half = np.concatenate([crossings(time, wave, vdd / 2, True), crossings(time, wave, vdd / 2, False)])
    quiet = int(np.sum((half > down + QUIET_AFTER_S) & (half < up)))

    rises = crossings(time, wave, 0.9 * vdd, True)
    rises = rises[rises > up]
    periods = np.diff(rises) * INPUT_HZ
    whole = np.abs(periods - modulus) <= TOLERANCE
    for start in range(len(whole) - PERIODS + 1):
        if whole[start:start + PERIODS].all() and whole[start:].all():
            return quiet, (rises[start] - up) * 1e9, float(np.mean(periods[-PERIODS:]))
    raise MeasureError(f"division by {modulus:g} does not resume and hold after PD falls")


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ""))
    vdd = os.environ.get("SIGNOFF_VDD")
    if not str(folder) or not vdd:
        print("error: give the run folder and set SIGNOFF_VDD", file=sys.stderr)
        return 2
    try:
        quiet, resume, ratio = evaluate(folder, float(vdd))
    except MeasureError as error:
        print(f"error: power-down cycle not measured: {error}", file=sys.stderr)
        return 1
    print(f"pd_crossings = {quiet}")
    print(f"resume_ns = {resume:.4g}")
    print(f"ratio = {ratio:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
