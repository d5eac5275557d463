"""The harvester model's equations in Python, its fits to block runs, and the readers around its decks."""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy import optimize

from tools import waves

RF_HZ = 868e6
BOLTZMANN_OVER_Q = 8.617333262e-5  # V/K

# Stage count, parallel chains, shunt parameter and bleed copies of each setting
SETTINGS = {6: (6, 1, "gshunt6", 2.0), 4: (4, 1, "gshunt4", 2.0), 3: (3, 2, "gshunt3", 2.5)}

# Board parts of benches/board.inc
BOARD = {"freq": RF_HZ, "rsource": 50.0, "lmatch": 67e-9, "qcoil": 30.0, "cmatch": 0.24e-12}

# Values that are not fitted
FIXED = {"nslope": 1.5, "vbleed": 0.05}

CHAIN_NAMES = ("kpump", "von", "rpump", "cin", "gshunt6", "gshunt4", "gshunt3", "kthird", "kfirst")
MONITOR_NAMES = ("kmon", "ismon", "nmon")


class FitError(Exception):
    """A fit that has too few points, does not converge, or reads a file it cannot parse."""


@dataclass
class ChainPoint:
    stages: int
    prf_dbm: float
    vstore: float
    pce_pct: float
    vp: float  # fundamental amplitude at RF
    third: float  # third-harmonic amplitude at RF
    n1: float  # the chain's first node


@dataclass
class MonitorPoint:
    vp: float
    ibias: float
    vmon: float


@dataclass
class Parameters:
    values: dict = field(default_factory=dict)
    temp_c: float = 27.0

    def __getitem__(self, name):
        if name in self.values:
            return self.values[name]
        if name in FIXED:
            return FIXED[name]
        return BOARD[name]


# EQUATIONS

def softplus(x, width):
    return x if x > 40 * width else width * math.log1p(math.exp(x / width))


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


def output_current(params, stages, vp, vstore):
    count, parallel, _, _ = SETTINGS[stages]
    width = 2 * count * params["nslope"] * thermal_voltage(params.temp_c)
    overdrive = 2 * count * (params["kpump"] * vp - params["von"]) - vstore
    return parallel * softplus(overdrive, width) / (count * params["rpump"])


def third_harmonic(params, stages, vp, vstore):
    """Third-harmonic amplitude at RF from the chain's current pulses across the shunt capacitance."""
    count = SETTINGS[stages][0]
    chain = 4 * count * params["kpump"] * output_current(params, stages, vp, vstore)
    return params["kthird"] * chain / (3 * 2 * math.pi * params["freq"] * (params["cmatch"] + params["cin"]))


def monitor_level(params, stages, peak, vstore, ibias):
    """VMON where the monitor's four diodes carry the bleed from an RF peak, well above the bleed's saturation voltage."""
    ground = params["kfirst"] * vstore if stages == 6 else 0.0
    ibleed = SETTINGS[stages][3] * ibias
    slope = 4 * params["nmon"] * thermal_voltage(params.temp_c)
    return ground + 4 * params["kmon"] * peak - slope * math.log1p(ibleed / params["ismon"])


def monitor_resistance(params, stages, ibias):
    ibleed = SETTINGS[stages][3] * ibias
    return 4 * params["nmon"] * thermal_voltage(params.temp_c) / (ibleed + params["ismon"])


def source_residual(params, stages, vp, vstore, prf_dbm, ibleed):
    """Source EMF needed for an amplitude vp at RF, less the EMF that prf_dbm gives."""
    omega = 2 * math.pi * params["freq"]
    vsource = math.sqrt(8 * params["rsource"] * 1e-3 * 10 ** (prf_dbm / 10))
    rseries = params["rsource"] + omega * params["lmatch"] / params["qcoil"]
    xseries = omega * params["lmatch"]
    bshunt = omega * (params["cmatch"] + params["cin"])
    count, _, shunt, _ = SETTINGS[stages]
    chain = 4 * count * params["kpump"] * output_current(params, stages, vp, vstore)
    jrf = chain + params[shunt] * vp + 8 * params["kmon"] * ibleed
    inphase = vp * (1 - xseries * bshunt) + rseries * jrf
    quadrature = vp * rseries * bshunt + xseries * jrf
    return math.tanh(vp / 1e-3) * math.hypot(inphase, quadrature) - vsource


def amplitude(params, stages, prf_dbm, vstore, ibleed=0.0):
    """RF amplitude at the macro's pin, the root of source_residual."""
    return optimize.brentq(lambda vp: source_residual(params, stages, vp, vstore, prf_dbm, ibleed), 1e-6, 20.0, xtol=1e-9)


def pce_pct(params, stages, prf_dbm, vstore, ibleed=0.0):
    vp = amplitude(params, stages, prf_dbm, vstore, ibleed)
    return 100 * vstore * output_current(params, stages, vp, vstore) / (1e-3 * 10 ** (prf_dbm / 10)), vp


# FITS

# Scaled unknowns keep the solver's steps comparable: ratios, volts, decades of ohms, pF and decades of siemens.
def _unpack(x):
    return {"kpump": x[0], "von": x[1], "rpump": 10 ** x[2], "cin": x[3] * 1e-12,
            "gshunt6": 10 ** x[4], "gshunt4": 10 ** x[5], "gshunt3": 10 ** x[6], "kthird": x[7]}


def fit_chain(points, monitor, temp_c, vp_scale=0.005, third_scale=0.002):
    """kpump, von, rpump, cin, the three shunt conductances and kthird from PCE and RF harmonics at 5 nA, and
    kfirst from N1 in six stages.

    monitor holds kmon, ismon and nmon, whose draw is counted at 5 nA. An error of vp_scale in the
    fundamental or of third_scale in the third harmonic weighs as much as one point of PCE.
    """
    settings = {point.stages for point in points}
    if len(points) < 4 or not {6, 4, 3} <= settings:
        raise FitError(f"the chain fit needs points in every setting, at least four in all (has {len(points)})")
    if any(not (math.isfinite(point.pce_pct) and math.isfinite(point.vp) and point.vp > 0 and math.isfinite(point.third)
                and 0 < point.n1 < point.vstore) for point in points):
        raise FitError("a chain point is not a finite PCE with a positive amplitude and N1 inside the rail")
    first = float(np.mean([point.n1 / point.vstore for point in points if point.stages == 6]))

    def residuals(x):
        params = Parameters({**_unpack(x), **monitor, "kfirst": first}, temp_c)
        found = []
        for point in points:
            ibleed = SETTINGS[point.stages][3] * 5e-9
            model_pce, model_vp = pce_pct(params, point.stages, point.prf_dbm, point.vstore, ibleed)
            third = third_harmonic(params, point.stages, model_vp, point.vstore)
            found += [model_pce - point.pce_pct, (model_vp - point.vp) / vp_scale, (third - point.third) / third_scale]
        return found

    start = [0.85, 0.35, 4.0, 0.25, -6.0, -6.0, -6.0, 0.6]
    lower = [0.3, 0.0, 2.0, 0.0, -9.0, -9.0, -9.0, 0.0]
    upper = [1.5, 1.0, 7.0, 2.0, -2.0, -2.0, -2.0, 2.0]
    # A setting without points keeps its shunt at the start value.
    free = [True] * 4 + [stages in settings for stages in (6, 4, 3)] + [True]
    x0 = np.array(start)

    def partial(y):
        x = x0.copy()
        x[free] = y
        return residuals(x)

    solution = optimize.least_squares(partial, x0[free], bounds=(np.array(lower)[free], np.array(upper)[free]), max_nfev=2000)
    if not solution.success:
        raise FitError(f"the chain fit did not converge: {solution.message}")
    x = x0.copy()
    x[free] = solution.x
    return _unpack(x) | {"kfirst": first}, np.array(residuals(x))


def fit_monitor(points, temp_c):
    """kmon, ismon and nmon from VMON of the monitor alone in four stages."""
    if len({point.vp for point in points}) < 2 or len({point.ibias for point in points}) < 2:
        raise FitError("the monitor fit needs two amplitudes and two bias currents")
    if any(not (math.isfinite(point.vmon) and point.vmon > 0) for point in points):
        raise FitError("a monitor point is not a positive VMON")

    def unpack(x):
        return {"kmon": x[0], "ismon": 10 ** x[1], "nmon": x[2]}

    def residuals(x):
        params = Parameters(unpack(x), temp_c)
        return [monitor_level(params, 4, point.vp, 0.0, point.ibias) - point.vmon for point in points]

    solution = optimize.least_squares(residuals, [0.9, -9.0, 1.5], bounds=([0.1, -16.0, 0.5], [1.5, -5.0, 5.0]), x_scale="jac")
    if not solution.success:
        raise FitError(f"the monitor fit did not converge: {solution.message}")
    return unpack(solution.x), np.array(residuals(solution.x))


# READERS

def fundamental(time, value, start, stop, rf_hz=RF_HZ, harmonic=1):
    """Amplitude of the rf_hz component of value (or one of its harmonics) over [start, stop], a whole number of periods."""
    phase = 2 * math.pi * harmonic * rf_hz * time
    inphase = waves.window_mean(time, value * np.cos(phase), start, stop)
    quadrature = waves.window_mean(time, value * np.sin(phase), start, stop)
    return 2 * math.hypot(inphase, quadrature)


def threshold_lines(path):
    """{name: (offset, slope)} of the .param lines of benches/thresholds.inc that are linear in vstore."""
    found = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"\s*\.param\s+(vth_(?:lo|hi)_\w+)\s*=\s*\{\s*([-+0-9.eE]+)\s*\+\s*([-+0-9.eE]+)\s*\*\s*vstore\s*\}\s*$",
                         line, re.IGNORECASE)
        if match:
            found[match[1].lower()] = (float(match[2]), float(match[3]))
    missing = [name for name in ("vth_lo_5n", "vth_hi_5n", "vth_lo_500n", "vth_hi_500n") if name not in found]
    if missing:
        raise FitError(f"{path}: no linear .param line for {', '.join(missing)}")
    return found


def thresholds_at(lines, vstore, bias):
    return tuple(lines[f"vth_{name}_{bias}"][0] + lines[f"vth_{name}_{bias}"][1] * vstore for name in ("lo", "hi"))


def printed(text, names):
    """{name: value} of ngspice 'name = value' lines; every name must be there exactly once."""
    found = {}
    for name in names:
        hits = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*([-+]?[0-9.]+(?:e[-+]?\d+)?)\s*$", text)
        if len(hits) != 1:
            raise FitError(f"the model run printed {name} {len(hits)} times, not once")
        found[name] = float(hits[0])
    return found
