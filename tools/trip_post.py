import os
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tools.waves import WaveError, read

WAVES = "trip_waves.txt"
COLUMNS = ("v(vmon)", "v(cs)", "v(vth_lo)", "v(vth_hi)", "v(thsel)", "v(vdd)")


def rising_crossings(time, value, level):
    """Times at which value rises through level, each by linear interpolation."""
    below = value[:-1] < level
    above = value[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def trip_error_mv(time, vmon, cs, threshold, vdd):
    """VMON where CS rises through VDD/2, less the threshold at that moment, in mV.

    The arrays cover one threshold setting, in which CS must rise exactly once.
    """
    level = float(np.median(vdd)) / 2
    found = rising_crossings(time, cs, level)
    if found.size == 0:
        raise WaveError(f"CS never rises through {level:.3g} V between {time[0]:.4g} and {time[-1]:.4g} s")
    if found.size > 1:
        listed = ", ".join(f"{t:.6g}" for t in found)
        raise WaveError(f"CS rises {found.size} times between {time[0]:.4g} and {time[-1]:.4g} s (at {listed} s)")
    trip = found[0]
    return 1e3 * float(np.interp(trip, time, vmon) - np.interp(trip, time, threshold))


def selections(time, thsel, vdd):
    """(start index, stop index, high selected) for each stretch of constant THSEL."""
    high = thsel > np.median(vdd) / 2
    edges = np.nonzero(np.diff(high.astype(int)))[0] + 1
    bounds = np.concatenate(([0], edges, [time.size]))
    return [(int(start), int(stop), bool(high[start])) for start, stop in zip(bounds[:-1], bounds[1:])]


def trip_errors(waves):
    """{'lo': mV, 'hi': mV} from the columns of one trip run."""
    time = waves["time"]
    found = {}
    for start, stop, high in selections(time, waves["v(thsel)"], waves["v(vdd)"]):
        name = "hi" if high else "lo"
        if name in found:
            raise WaveError(f"the {name} threshold is selected twice in one run")
        if stop - start < 2:
            raise WaveError(f"the {name} threshold is selected for fewer than two samples")
        part = slice(start, stop)
        threshold = waves["v(vth_hi)" if high else "v(vth_lo)"]
        found[name] = trip_error_mv(time[part], waves["v(vmon)"][part], waves["v(cs)"][part],
                                    threshold[part], waves["v(vdd)"][part])
    for name in ("lo", "hi"):
        if name not in found:
            raise WaveError(f"the {name} threshold is never selected")
    return found


def main(argv):
    if len(argv) > 1:
        path = Path(argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / WAVES
    else:
        print("trip_post: give the waveform file, or set SIGNOFF_DIR to the run folder", file=sys.stderr)
        return 2
    try:
        errors = trip_errors(read(path, *COLUMNS))
    except WaveError as error:
        print(f"trip_post: {error}", file=sys.stderr)
        return 1
    print(f"lo_error_mv = {errors['lo']:.3f}")
    print(f"hi_error_mv = {errors['hi']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
