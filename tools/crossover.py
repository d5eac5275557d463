"""Crossovers of the PCE curves of two settings, and the monitor voltage at them."""

import numpy as np


class CrossoverError(Exception):
    """The curves do not cross the way the question asks, or the input is not usable."""


def _checked(prf_dbm, *curves):
    prf = np.asarray(prf_dbm, dtype=float)
    if prf.ndim != 1 or prf.size < 2 or np.any(np.diff(prf) <= 0):
        raise CrossoverError("input powers must be a rising list of two or more values")
    arrays = [np.asarray(curve, dtype=float) for curve in curves]
    for curve in arrays:
        if curve.shape != prf.shape:
            raise CrossoverError(f"a curve has {curve.size} points for {prf.size} powers")
        if not np.all(np.isfinite(curve)):
            raise CrossoverError("a curve has a missing or non-finite point")
    return prf, arrays


def crossover_dbm(prf_dbm, incumbent, challenger):
    """Input power above which the challenger's PCE leads the incumbent's to the top of the sweep,
    linearly interpolated between the last power where it is behind and the next.

    The lead must hold from the crossover up: at the bottom of the sweep both settings only draw
    the macro's own current or harvest a fraction of a percent, and a lead there (0.07 points at
    -18 dBm and VSTORE 2.4 V in the first sweep) is passed over. A challenger that is behind at the
    top of the sweep, or ahead everywhere, is an error rather than a crossover at an edge.
    """
    prf, (old, new) = _checked(prf_dbm, incumbent, challenger)
    if np.max(np.maximum(old, new)) <= 0:
        raise CrossoverError("neither setting harvests anywhere in the sweep")
    lead = new - old
    if np.all(lead < 0):
        raise CrossoverError(f"the challenger never catches up between {prf[0]:g} and {prf[-1]:g} dBm")
    if lead[-1] < 0:
        raise CrossoverError(f"the challenger is behind again at {prf[-1]:g} dBm, the top of the sweep")
    behind = np.nonzero(lead < 0)[0]
    if behind.size == 0:
        raise CrossoverError(f"the challenger leads at every power from {prf[0]:g} dBm")
    index = behind[-1] + 1
    fraction = -lead[index - 1] / (lead[index] - lead[index - 1])
    return float(prf[index - 1] + fraction * (prf[index] - prf[index - 1]))


def value_at(prf_dbm, curve, at_dbm):
    """A curve read at one input power, linearly interpolated; outside the sweep is an error."""
    prf, (values,) = _checked(prf_dbm, curve)
    if not prf[0] <= at_dbm <= prf[-1]:
        raise CrossoverError(f"{at_dbm:g} dBm is outside the sweep")
    return float(np.interp(at_dbm, prf, values))


def mid_level_dbm(low_dbm, high_dbm, lo_v, six_at_low_v, six_at_high_v):
    """Middle of the band where four stages are both best and reached from six, in dBm.

    Four stages are best between the low and the high crossover. Coming from six, the code leaves
    only once VMON in six stages reaches LO (VMON in four at the low crossover), which a positive
    jump puts above the low crossover; VMON in six is taken as linear in dBm between its values at
    the two crossovers. Coming back down from three is not part of this band. A band that is empty
    (six reaches LO only above the high crossover) is an error.
    """
    if not high_dbm > low_dbm:
        raise CrossoverError(f"the high crossover {high_dbm:g} dBm is not above the low one {low_dbm:g} dBm")
    slope = (six_at_high_v - six_at_low_v) / (high_dbm - low_dbm)
    if not slope > 0:
        raise CrossoverError("VMON in six stages does not rise from the low crossover to the high one")
    enter = max(low_dbm, low_dbm + (lo_v - six_at_low_v) / slope)
    if not enter < high_dbm:
        raise CrossoverError(f"six stages reach LO only at {enter:.2f} dBm, above the high crossover {high_dbm:.2f} dBm")
    return (enter + high_dbm) / 2
