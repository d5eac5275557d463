"""Harvested power and PCE from a rectifier run, over late windows of whole RF cycles."""

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from tools import waves

RF_HZ = 868e6
WINDOW_CYCLES = 200


@dataclass
class Harvest:
    power_w: float  # net into VSTORE, less the VDD draw, over the last window
    earlier_w: float  # the same over the window before it
    window_s: float

    @property
    def drift_pct(self):
        """How much the net power moved between the last two windows, in percent of the last one."""
        return 100.0 * (self.power_w - self.earlier_w) / abs(self.power_w) if self.power_w else float("inf")


def available_w(prf_dbm):
    return 1e-3 * 10 ** (prf_dbm / 10)


def harvest(columns, cycles=WINDOW_CYCLES, rf_hz=RF_HZ):
    """Net power from the rail sources' own current: ngspice's i(V) is positive into the source's + node, so
    a source that absorbs power (VSTORE being charged) gives v*i > 0, and the VDD source that feeds the logic
    gives v*i < 0. Their sum is what the macro delivers net of its draw from both rails."""
    time = columns["time"]
    power = columns["v(vstore)"] * columns["i(vstore)"] + columns["v(vdd)"] * columns["i(vdd)"]
    last = waves.whole_cycles(time[-1], 1 / rf_hz, cycles)
    earlier = waves.whole_cycles(last[0], 1 / rf_hz, cycles)
    return Harvest(waves.window_mean(time, power, *last), waves.window_mean(time, power, *earlier), last[1] - last[0])


def read_run(path):
    return waves.read(path, "v(vstore)", "i(vstore)", "v(vdd)", "i(vdd)")


def pce_pct(power_w, prf_dbm):
    return 100.0 * power_w / available_w(prf_dbm)


def main(argv=None):
    parser = argparse.ArgumentParser(description="net harvested power of a rectifier run")
    parser.add_argument("bench", help="the run's file is BENCH.txt in $SIGNOFF_DIR (or --folder)")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--prf-dbm", type=float, default=None, help="also print the PCE at this available power")
    args = parser.parse_args(argv)
    try:
        found = harvest(read_run(Path(args.folder) / f"{args.bench}.txt"))
    except waves.WaveError as error:
        print(f"pce: {error}", file=sys.stderr)
        return 1
    print(f"pout_uw = {found.power_w * 1e6:.6g}")
    print(f"pout_drift_pct = {found.drift_pct:.4g}")
    if args.prf_dbm is not None:
        print(f"pce_pct = {pce_pct(found.power_w, args.prf_dbm):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
