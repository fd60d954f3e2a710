# ==============================================================================
# waveform.py  reads ngspice wrdata tables and measures them
# ==============================================================================

import math
from pathlib import Path

import numpy as np

_integral = getattr(np, "trapezoid", None) or np.trapz


class WaveformError(ValueError):
    pass


def read_table(path):
    """A wrdata file written with wr_singlescale and wr_vecnames, as {name: array}."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveformError(f"{path} holds no waveform")
    names = lines[0]
    try:
        values = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise WaveformError(f"{path}: unreadable number ({error})") from None
    if values.shape[1] != len(names) or not np.all(np.isfinite(values)):
        raise WaveformError(f"{path}: rows do not match the {len(names)} named columns")
    time = values[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    return {name.lower(): values[:, index] for index, name in enumerate(names)}


def sample(time, value, at):
    if not time[0] <= at <= time[-1]:
        raise WaveformError(f"no data at {at:.4g} s (the run covers {time[0]:.4g} to {time[-1]:.4g} s)")
    return float(np.interp(at, time, value))


def rising_crossings(time, value, level, start, stop):
    """Times at which value rises through level within [start, stop)."""
    inside = (time >= start) & (time < stop)
    t, v = time[inside], value[inside]
    above = v > level
    found = []
    for index in np.nonzero(~above[:-1] & above[1:])[0]:
        share = (level - v[index]) / (v[index + 1] - v[index])
        found.append(float(t[index] + share * (t[index + 1] - t[index])))
    return found


def crossing(time, value, level, start, stop, rising):
    """The first time after start at which value crosses level in the given direction, or nan."""
    inside = (time >= start) & (time <= stop)
    t, v = time[inside], value[inside]
    above = v > level
    edges = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    if not len(edges):
        return math.nan
    index = edges[0]
    share = (level - v[index]) / (v[index + 1] - v[index])
    return float(t[index] + share * (t[index + 1] - t[index]))


def logic_level(value, vdd):
    """1 or 0 where value is within 30% of a rail, else None."""
    if value > 0.7 * vdd:
        return 1
    if value < 0.3 * vdd:
        return 0
    return None


def average(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise WaveformError(f"fewer than two points between {start:.4g} and {stop:.4g} s")
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.interp(t, time, value)
    return float(_integral(v, t) / (stop - start))
