"""Stage count of the whole-circuit runs: per window for the function rows, changes for the hold row."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from tools import waves

CODES = {(0, 0): 6, (0, 1): 4, (1, 0): 3}
EXPECTED = (6, 4, 3, 6)
WINDOW_S = 3e-6
FIRST_COUNTED_EDGE = 4  # rising edges 1 and 2 are the reset hold, 3 is the first decision


def decode(stages_1, stages_0, vdd):
    """Stage count from the two output levels; None for the unused code or a level between the rails."""
    bits = []
    for level in (stages_1, stages_0):
        if level > 0.8 * vdd:
            bits.append(1)
        elif level < 0.2 * vdd:
            bits.append(0)
        else:
            return None
    return CODES.get(tuple(bits))


def count_at(columns, moment):
    return decode(*(float(np.interp(moment, columns["time"], columns[name])) for name in ("v(stages_1)", "v(stages_0)", "v(vdd)")))


def windows(columns, start, expected=EXPECTED, window_s=WINDOW_S, margin_s=20e-9):
    """Stage count just before the end of each window, and how many match the expected ones."""
    found = [count_at(columns, start + (index + 1) * window_s - margin_s) for index in range(len(expected))]
    if start + len(expected) * window_s > columns["time"][-1] * (1 + 1e-9):
        raise waves.WaveError(f"the run ends at {columns['time'][-1]:.4g} s, before its last window")
    return found, sum(count == wanted for count, wanted in zip(found, expected))


def changes(columns, first_edge=FIRST_COUNTED_EDGE):
    """Changes of the stage count after the given rising clock edge that follows reset, to the end of the run."""
    time, vdd = columns["time"], float(np.median(columns["v(vdd)"]))
    released = waves.crossing(time, columns["v(rst_n)"], vdd / 2, rising=True)
    edge = released
    for _ in range(first_edge):
        edge = waves.crossing(time, columns["v(clk)"], vdd / 2, rising=True, after=edge + 1e-12)
    counts = [decode(s1, s0, vdd) for s1, s0 in zip(columns["v(stages_1)"][time > edge], columns["v(stages_0)"][time > edge])]
    settled = [count for count in counts if count is not None]
    if not settled:
        raise waves.WaveError("no valid stage count after the first counted edge")
    return sum(1 for before, after in zip(settled, settled[1:]) if before != after), settled[-1]


def after_power_down(columns):
    """Changes of the stage count after PD falls, and VMON less LO at the first falling clock edge that the
    FSM may use (the one after the second rising edge that follows PD), in volts."""
    time, vdd = columns["time"], float(np.median(columns["v(vdd)"]))
    released = waves.crossing(time, columns["v(pd)"], vdd / 2, rising=False)
    edge = released
    for _ in range(2):
        edge = waves.crossing(time, columns["v(clk)"], vdd / 2, rising=True, after=edge + 1e-12)
    sample = waves.crossing(time, columns["v(clk)"], vdd / 2, rising=False, after=edge + 1e-12)
    counts = [decode(s1, s0, vdd) for s1, s0 in zip(columns["v(stages_1)"][time > released], columns["v(stages_0)"][time > released])]
    settled = [count for count in counts if count is not None]
    if not settled:
        raise waves.WaveError("no valid stage count after PD falls")
    margin = float(np.interp(sample, time, columns["v(vmon)"]) - np.interp(sample, time, columns["v(vth_lo)"]))
    return sum(1 for before, after in zip(settled, settled[1:]) if before != after), settled[-1], margin


def main(argv=None):
    parser = argparse.ArgumentParser(description="stage count of a whole-circuit run")
    parser.add_argument("bench", choices=("system", "hold", "wake_blank"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--start", type=float, default=0.0, help="start of the first window, s (system)")
    args = parser.parse_args(argv)
    path = Path(args.folder) / f"{args.bench}.txt"
    try:
        if args.bench == "system":
            columns = waves.read(path, "v(stages_1)", "v(stages_0)", "v(vdd)")
            found, matched = windows(columns, args.start)
            for index, count in enumerate(found, 1):
                print(f"stages_w{index} = {count if count is not None else 'nan'}")
            print(f"windows_ok = {matched}")
        elif args.bench == "wake_blank":
            columns = waves.read(path, "v(stages_1)", "v(stages_0)", "v(vdd)", "v(clk)", "v(pd)", "v(vmon)", "v(vth_lo)")
            count, last, margin = after_power_down(columns)
            print(f"changes = {count}")
            print(f"stages_end = {last}")
            print(f"vmon_over_lo_mv = {margin * 1e3:.4g}")
        else:
            columns = waves.read(path, "v(stages_1)", "v(stages_0)", "v(vdd)", "v(clk)", "v(rst_n)")
            count, last = changes(columns)
            print(f"changes = {count}")
            print(f"stages_end = {last}")
    except waves.WaveError as error:
        print(f"stages: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
