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


def mid_level_dbm(low_dbm, high_dbm, lo_v, hi_v, six_v, four_v):
    """Middle of the band in which the code reaches four stages from six and holds them, in dBm.

    six_v and four_v are (VMON at the low crossover, VMON at the high crossover) in those settings,
    taken as linear in dBm between the crossovers and beyond. Coming from six, the code leaves once
    VMON in six reaches LO; in four it moves on to three once VMON in four reaches HI. An empty band
    is an error.
    """
    if not high_dbm > low_dbm:
        raise CrossoverError(f"the high crossover {high_dbm:g} dBm is not above the low one {low_dbm:g} dBm")
    span = high_dbm - low_dbm
    six_slope, four_slope = (six_v[1] - six_v[0]) / span, (four_v[1] - four_v[0]) / span
    for name, slope in (("six", six_slope), ("four", four_slope)):
        if not slope > 0:
            raise CrossoverError(f"VMON in {name} stages does not rise from the low crossover to the high one")
    enter = low_dbm + (lo_v - six_v[0]) / six_slope
    leave = high_dbm + (hi_v - four_v[1]) / four_slope
    if not enter < leave:
        raise CrossoverError(f"six stages reach LO at {enter:.2f} dBm, where four stages already reach HI ({leave:.2f} dBm)")
    return (enter + leave) / 2


def decision_levels(vmon):
    """Thresholds, jumps and spacing from VMON at the two crossovers in each setting.

    vmon maps (crossover, stages) to VMON, crossover being "low" or "high". LO is VMON in four
    stages at the low crossover and HI VMON in three stages at the high one, so decisions on falling
    power are exact and those on rising power come late by the jumps. A jump is the rise of VMON
    from the setting with more stages to the one with fewer at its crossover. Returns the levels
    and the list of failures: a jump must be positive (otherwise the code cycles) and below the
    threshold spacing (otherwise a change of setting carries VMON past the other threshold).
    """
    found = {"lo": vmon[("low", 4)], "hi": vmon[("high", 3)],
             "jump_low": vmon[("low", 4)] - vmon[("low", 6)],
             "jump_high": vmon[("high", 3)] - vmon[("high", 4)]}
    found["spacing"] = found["hi"] - found["lo"]
    failures = []
    for name in ("low", "high"):
        jump = found[f"jump_{name}"]
        if not 0 < jump < found["spacing"]:
            failures.append(f"the {name} jump of {jump * 1e3:.1f} mV is not between 0 and the spacing of "
                            f"{found['spacing'] * 1e3:.1f} mV")
    return found, failures
