"""Waveform files written by ngspice's wrdata, with one time scale and vector names."""

import math
from pathlib import Path

import numpy as np


class WaveError(Exception):
    """A waveform file that is missing, empty or not what the bench wrote."""


def read(path, *names):
    """{name: array} from a wrdata file written with wr_singlescale and wr_vecnames.

    The names asked for must all be in the header; time is always returned.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such waveform file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveError(f"{path}: fewer than two samples")
    header = [word.lower() for word in lines[0]]
    if header[0] != "time":
        raise WaveError(f"{path}: the first column is {lines[0][0]!r}, not time (write it with wr_singlescale and wr_vecnames)")
    short = [index + 2 for index, words in enumerate(lines[1:]) if len(words) != len(header)]
    if short:
        raise WaveError(f"{path}: line {short[0]} does not have the {len(header)} columns of the header")
    try:
        table = np.array([[float(word) for word in words] for words in lines[1:]])
    except ValueError as error:
        raise WaveError(f"{path}: a sample that is not a number ({error})") from None
    if table.ndim != 2 or table.shape[1] != len(header):
        raise WaveError(f"{path}: rows do not have the {len(header)} columns of the header")
    if not np.all(np.isfinite(table)):
        raise WaveError(f"{path}: a sample is not finite")
    if np.any(np.diff(table[:, 0]) < 0):
        raise WaveError(f"{path}: time runs backwards")
    columns = dict(zip(header, table.T))
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise WaveError(f"{path}: no column {', '.join(missing)} (has {', '.join(header)})")
    return {name.lower(): columns[name.lower()] for name in ("time", *names)}


def window_mean(time, value, start, stop):
    """Mean of a piecewise-linear signal over [start, stop], by trapezoids, with the ends interpolated."""
    if not time[0] <= start < stop <= time[-1] * (1 + 1e-12):
        raise WaveError(f"the window {start:.4g} to {stop:.4g} s is not inside the run (0 to {time[-1]:.4g} s)")
    inside = (time > start) & (time < stop)
    edges_t = np.concatenate(([start], time[inside], [stop]))
    edges_v = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return float(np.trapezoid(edges_v, edges_t) / (stop - start))


def crossing(time, value, level, rising=True, after=0.0, last=False):
    """Time at which value crosses level in the given direction, by linear interpolation.

    The first crossing after `after`, or the last one with last=True. Raises if there is none.
    """
    keep = time >= after
    t, v = time[keep], value[keep] - level
    if rising:
        found = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    else:
        found = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    if found.size == 0:
        raise WaveError(f"no {'rising' if rising else 'falling'} crossing of {level:g} after {after:.4g} s")
    index = found[-1] if last else found[0]
    fraction = v[index] / (v[index] - v[index + 1])
    return float(t[index] + fraction * (t[index + 1] - t[index]))


def whole_cycles(stop, period, cycles):
    """(start, stop) of the last `cycles` whole periods that end at stop."""
    if cycles < 1 or period <= 0 or not math.isfinite(stop):
        raise WaveError("a window needs a positive period and at least one cycle")
    return stop - cycles * period, stop
