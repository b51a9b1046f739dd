import numpy as np


class MeasureError(Exception):
    pass


# WAVEFORMS

def read_waveforms(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        lines = open(path).read().split("\n")
    except OSError as error:
        raise MeasureError(f"no waveform file {path}: {error.strerror}")
    if not lines or not lines[0].split():
        raise MeasureError(f"{path} is empty")
    header = lines[0].split()
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise MeasureError(f"{path} holds a line that is not numbers")
    if data.ndim != 2 or data.shape[0] < 10 or data.shape[1] != len(header):
        raise MeasureError(f"{path} has {data.shape} values under {len(header)} names")
    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    waveforms = {"time": data[:, 0]}
    for name in names:
        key = f"v({name})".lower()
        if key not in columns:
            raise MeasureError(f"{path} has no column {key}")
        waveforms[name] = columns[key]
    if np.any(np.diff(waveforms["time"]) <= 0):
        raise MeasureError(f"{path} has a time column that does not rise")
    return waveforms


# CROSSINGS

def crossings(time, value, level, rising):
    """Times at which value crosses level in one direction, by linear interpolation."""
    above = value >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    return time[index] + (level - v0) / (v1 - v0) * (time[index + 1] - time[index])


def output_periods(time, value, vdd, start):
    """Periods between rising crossings of 90 % of vdd after start."""
    edges = crossings(time, value, 0.9 * vdd, True)
    return np.diff(edges[edges >= start])


def divides(time, value, vdd, fin, start, count, ratio=8, tolerance=0.01):
    """True when each of the last count output periods after start is ratio input periods."""
    periods = output_periods(time, value, vdd, start)
    if len(periods) < count:
        return False
    return bool(np.all(np.abs(periods[-count:] * fin / ratio - 1) <= tolerance))


# CLOCK

def intervals(starts, ends):
    """Time from each start to the first end after it, where there is one."""
    result = []
    for start in starts:
        later = ends[ends > start]
        if len(later):
            result.append(later[0] - start)
    return np.array(result)


def edge_times(time, value, vdd, rising, start):
    """20 to 80 % transition times of each edge after start."""
    low, high = (0.2 * vdd, 0.8 * vdd) if rising else (0.8 * vdd, 0.2 * vdd)
    firsts = crossings(time, value, low, rising)
    result = intervals(firsts[firsts >= start], crossings(time, value, high, rising))
    if not len(result):
        raise MeasureError("no whole clock edge in the window")
    return result


def slew(time, value, vdd, start):
    """The slower of the mean 20 to 80 % rise and fall times."""
    return max(edge_times(time, value, vdd, True, start).mean(), edge_times(time, value, vdd, False, start).mean())


def high_time_error(time, value, vdd, fin, start):
    """Mean time above half supply, less half the input period. Positive for a long high phase."""
    rises = crossings(time, value, 0.5 * vdd, True)
    highs = intervals(rises[rises >= start], crossings(time, value, 0.5 * vdd, False))
    if len(highs) < 2:
        raise MeasureError("fewer than two whole clock high phases in the window")
    return float(np.mean(highs) - 0.5 / fin)


# LATCH

def handover_delays(time, clock, out, outb, vdd, level, start):
    """Time from each rising clock crossing of half supply to the point where the
    latch's differential output, having changed sign, reaches level."""
    if level <= 0:
        raise MeasureError(f"hand-over level {level} V is not above zero")
    edges = crossings(time, clock, 0.5 * vdd, True)
    edges = edges[edges >= start]
    differential = out - outb
    delays = []
    for edge, following in zip(edges[:-1], edges[1:]):
        before = np.interp(edge, time, differential)
        sign = -1.0 if before > 0 else 1.0
        window = (time > edge) & (time < following)
        hits = crossings(time[window], sign * differential[window], level, True)
        if not len(hits):
            raise MeasureError(f"the latch output did not change sign past {level} V after the clock edge at {edge:.4g} s")
        delays.append(hits[0] - edge)
    if not delays:
        raise MeasureError("no whole clock period in the window")
    return np.array(delays)
