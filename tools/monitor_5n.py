"""VMON at the product's 5 nA bias at 0, 27 and 70 C around each crossover, against the 5 nA pair (make monitor5n).

The 27 C levels are make thresholds' own 5 nA runs, read from results/thresholds.csv (the same deck at
the same powers); this tool runs 0 and 70 C. Writes results/monitor_5n.md. Exits non-zero if a run fails
or has not settled, after writing what it has.
"""

import argparse
import csv
import datetime
import os
import sys
from pathlib import Path

from tools import analog, crossover, thresholds, waves

TEMPERATURES = (0, 27, 70)
RUN_TEMPERATURES = (0, 70)  # 27 C is make thresholds' runs
# Started at the 27 C level, a run moves by tens of mV; at 5 nA the 0.1 pF hold slews at about
# 0.1 V/us against its bleed, so 5 us settles it, and the drift check says where it has not.
STOP_S = 5e-6
SETTLED_MV_PER_US = 2.0


def models(temperature):
    return [line if not line.startswith(".temp") else f".temp {temperature}" for line in thresholds.MODELS_TT]


def settled_vmon(folder, vstore, stages, prf_dbm, temperature, start_v):
    """VMON over the last 0.2 us of a 5 nA run in a fixed setting, and its drift over the last 0.4 us in mV/us."""
    name = f"mon5n_{vstore:g}_{stages}_{prf_dbm:.3f}_{temperature}".replace("-", "m")
    text = analog.harvester_deck(models(temperature), thresholds.CELLS, analog.SETTLED_STATE[stages], prf_dbm, vstore,
                                 thresholds.VDD, "5n", 1.0, 1.5, STOP_S, f"{name}.txt", start_v, step_s=50e-12,
                                 flat_core=thresholds.FLAT_CORE)
    columns = analog.run(folder, name, text, "v(vmon)")
    time, level = columns["time"], columns["v(vmon)"]
    last = waves.window_mean(time, level, time[-1] - 0.2e-6, time[-1])
    earlier = waves.window_mean(time, level, time[-1] - 0.6e-6, time[-1] - 0.4e-6)
    (folder / f"{name}.txt").unlink()
    return last, (last - earlier) / 0.4e-6 * 1e-3


def recorded_rows(path):
    """Rows of results/thresholds.csv by VSTORE."""
    lines = [line for line in Path(path).read_text().splitlines() if not line.startswith("#")]
    rows = {}
    for row in csv.DictReader(lines):
        try:
            rows[float(row["vstore_v"])] = {key: float(value) for key, value in row.items()}
        except (KeyError, TypeError, ValueError) as error:
            raise SystemExit(f"monitor_5n: {path}: unreadable row {row}: {error}")
    if not rows:
        raise SystemExit(f"monitor_5n: {path} has no rows")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--thresholds", default=str(analog.ROOT / "results/thresholds.csv"))
    parser.add_argument("--jobs", type=int, default=max(1, (os.cpu_count() or 2) - 1))
    parser.add_argument("--folder", default="build/monitor_5n")
    parser.add_argument("--core", metavar="SPICE", help="rect_core from this extracted netlist instead of the schematic")
    parser.add_argument("--vstore", type=float, nargs="+", default=[1.6, 2.4],
                        help="VSTORE values of results/thresholds.csv to run (default: the ends of the range)")
    args = parser.parse_args(argv)
    if args.core:
        thresholds.CELLS = thresholds.cells_with_core(args.core)
        thresholds.FLAT_CORE = analog.core_is_flat(Path(args.core).read_text())
    folder = Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    thresholds.spiceinit(folder)
    rows = recorded_rows(args.thresholds)
    missing = [vstore for vstore in args.vstore if vstore not in rows]
    if missing:
        raise SystemExit(f"monitor_5n: {args.thresholds} has no row at VSTORE {missing[0]:g} V")
    rows = {vstore: rows[vstore] for vstore in args.vstore}

    # RUNS
    jobs = [(vstore, name, stages, temperature) for vstore in rows for name in ("low", "high")
            for stages in thresholds.SETTINGS for temperature in RUN_TEMPERATURES]
    failures, found = [], {}
    for vstore, row in rows.items():
        for name in ("low", "high"):
            for stages in thresholds.SETTINGS:
                found[(vstore, name, stages, 27)] = (row[f"vmon_{name}_{stages}_5n"], row[f"drift_{name}_{stages}_5n"])

    def one(job):
        vstore, name, stages, temperature = job
        row = rows[vstore]
        try:
            return job, settled_vmon(folder, vstore, stages, row[f"{name}_dbm"], temperature, row[f"vmon_{name}_{stages}_5n"])
        except (analog.RunError, waves.WaveError) as error:
            return job, error

    for job, result in thresholds.parallel(args.jobs, lambda *job: one(job), jobs):
        if isinstance(result, Exception):
            failures.append(f"VSTORE {job[0]:g} V, {job[1]} crossover, {job[2]} stages, {job[3]} C: {result}")
        else:
            found[job] = result
            if abs(result[1]) > SETTLED_MV_PER_US:
                failures.append(f"VSTORE {job[0]:g} V, {job[1]} crossover, {job[2]} stages, {job[3]} C: VMON still moves "
                                f"{result[1]:.2f} mV/us")

    # TABLE
    stamp = datetime.date.today().isoformat()
    lines = [f"# VMON at 5 nA against the 5 nA thresholds", "",
             f"Command: `make monitor5n` (python3 -m tools.monitor_5n), tt process, {stamp}. Thresholds and crossovers "
             f"from {Path(args.thresholds).name} (make thresholds at 27 C), whose own 5 nA runs give the 27 C rows. At 0 and "
             f"70 C each run holds one setting at a crossover's power for {STOP_S * 1e6:g} us from a VMON preset at the 27 C "
             f"level, and VMON is averaged over its last 0.2 us.",
             "", "| VSTORE (V) | T (C) | LO (V) | HI (V) | LO less 27 C pair (mV) | HI less 27 C pair (mV) | low jump (mV) | high jump (mV) | spacing (mV) | check |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for vstore, row in rows.items():
        for temperature in TEMPERATURES:
            keys = {(name, stages): (vstore, name, stages, temperature) for name in ("low", "high") for stages in thresholds.SETTINGS}
            if not all(key in found for key in keys.values()):
                lines.append(f"| {vstore:g} | {temperature} | run failed | | | | | | | |")
                continue
            levels, problems = crossover.decision_levels({point: found[key][0] for point, key in keys.items()})
            lines.append(f"| {vstore:g} | {temperature} | {levels['lo']:.4f} | {levels['hi']:.4f} | "
                         f"{(levels['lo'] - row['lo_5n']) * 1e3:+.1f} | {(levels['hi'] - row['hi_5n']) * 1e3:+.1f} | "
                         f"{levels['jump_low'] * 1e3:+.1f} | {levels['jump_high'] * 1e3:+.1f} | {levels['spacing'] * 1e3:.1f} | "
                         f"{'; '.join(problems) or 'pass'} |")
    lines += ["", "A jump is the rise of VMON from the setting with more stages to the one with fewer, at its crossover. "
              "The check asks that each jump lie between 0 and the spacing HI - LO at that temperature."]
    if failures:
        lines += ["", "Failed or unsettled runs:", ""] + [f"- {failure}" for failure in failures]
    (analog.ROOT / "results/monitor_5n.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
