"""Typical PCE sweeps of each setting, their crossovers, and VMON at the crossovers (make thresholds).

Writes benches/thresholds.inc (generated), results/pce_sweep.csv, results/thresholds.csv and
results/pce_curves.png. Exits non-zero if a crossover is missing or a VMON jump is not below the
threshold spacing, after writing what it has.
"""

import argparse
import concurrent.futures
import csv
import datetime
import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from tools import analog, crossover, pce, waves

MODELS_TT = [f".lib {os.environ.get('PDK_ROOT', '/opt/pdk')}/ihp-sg13g2/libs.tech/ngspice/models/{name}"
             for name in ("cornerMOSlv.lib mos_tt", "cornerMOShv.lib mos_tt", "cornerRES.lib res_typ", "cornerCAP.lib cap_typ")]
MODELS_TT += [f".include {os.environ.get('PDK_ROOT', '/opt/pdk')}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
              ".option method=gear reltol=1e-4", ".temp 27"]
CELLS = [f".include {analog.ROOT / 'spice/harvester_analog.spice'}"]
OUTSIDE_CORE = ("monitor", "bias", "comparator", "thr_mux", "level_shift", "split_drive")
FLAT_CORE = False  # true once --core takes rect_core from an extraction


def cells_with_core(core):
    """Lines that load harvester_analog with rect_core taken from an extracted netlist."""
    lines = [f".include {analog.ROOT / 'spice' / name}.spice" for name in OUTSIDE_CORE]
    top = (analog.ROOT / "spice/harvester_analog.spice").read_text()
    return lines + [f".include {Path(core).resolve()}", analog.strip_includes(top)]
VDD = 1.2
SWEEP_S = 1.2e-6
DECISION_S = 2e-6
SLOW_S = 10e-6
SETTLED_MV_PER_US = 2.0
SETTINGS = (6, 4, 3)


def spiceinit(folder):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {path}" for path in sorted(Path(pdk, "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def cached(function):
    """Keep each point's result beside its run, so an interrupted make thresholds picks up where it stopped."""
    def wrapper(folder, *args):
        name = function.__name__ + "_" + "_".join(f"{value:g}" if isinstance(value, float) else str(value) for value in args)
        path = Path(folder) / (name.replace("-", "m") + ".json")
        if path.is_file():
            return tuple(json.loads(path.read_text()))
        found = function(folder, *args)
        path.write_text(json.dumps(list(found)))
        return found
    return wrapper


@cached
def sweep_point(folder, vstore, stages, prf_dbm):
    """PCE at 5 nA in one setting."""
    name = f"sweep_{vstore:g}_{stages}_{prf_dbm:g}".replace("-", "m")
    text = analog.harvester_deck(MODELS_TT, CELLS, analog.SETTLED_STATE[stages], prf_dbm, vstore, VDD, "5n",
                                 1.0, 1.5, SWEEP_S, f"{name}.txt", 0.6 * vstore, flat_core=FLAT_CORE)
    columns = analog.run(folder, name, text, "v(vstore)", "i(vstore)", "v(vdd)", "i(vdd)")
    found = pce.harvest(columns)
    (folder / f"{name}.txt").unlink()
    return pce.pce_pct(found.power_w, prf_dbm), found.drift_pct


@cached
def vmon(folder, vstore, stages, prf_dbm, ibias, start_v):
    """Settled VMON of harvester_analog in a setting, and its drift over the run's last 0.4 us in mV/us.

    At 500 nA the hold node settles within a few hundred ns. At 5 nA it settles with a few us, so
    the run starts near the level and lasts 10 us. Both use the whole-circuit bench's 50 ps step,
    since that bench takes its decisions with the 500 nA levels.
    """
    name = f"vmon_{vstore:g}_{stages}_{prf_dbm:.3f}_{ibias}".replace("-", "m")
    stop, step = (DECISION_S, 50e-12) if ibias == "500n" else (SLOW_S, 50e-12)
    text = analog.harvester_deck(MODELS_TT, CELLS, analog.SETTLED_STATE[stages], prf_dbm, vstore, VDD, ibias,
                                 1.0, 1.5, stop, f"{name}.txt", start_v, step_s=step, flat_core=FLAT_CORE)
    columns = analog.run(folder, name, text, "v(vmon)")
    time, level = columns["time"], columns["v(vmon)"]
    end = time[-1]
    last = waves.window_mean(time, level, end - 0.2e-6, end)
    earlier = waves.window_mean(time, level, end - 0.6e-6, end - 0.4e-6)
    (folder / f"{name}.txt").unlink()
    return last, (last - earlier) / 0.4e-6 * 1e-3


def parallel(jobs, function, arguments):
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(lambda args: function(*args), arguments))


def recorded_sweep(path, origin, keys):
    """{(vstore, stages, prf): (pce, drift)} for every key from a pce_sweep.csv, and a line naming it."""
    text = Path(path).read_text().splitlines()
    found = {}
    for row in csv.DictReader(line for line in text if not line.startswith("#")):
        try:
            key = (float(row["vstore_v"]), int(row["stages"]), float(row["prf_dbm"]))
            found[key] = (float(row["pce_pct"]), float(row["drift_pct"]))
        except (KeyError, TypeError, ValueError) as error:
            raise SystemExit(f"thresholds: {path}: unreadable row {row}: {error}")
    missing = [key for key in keys if key not in found]
    if missing:
        raise SystemExit(f"thresholds: {path} has no point for {len(missing)} of {len(keys)} runs, the first {missing[0]}")
    return {key: found[key] for key in keys}, f"PCE points read from {path} ({origin}), not simulated in this run"


def through_points(vstores, values):
    """A polynomial in vstore through every (vstore, value), as a SPICE expression (up to three points)."""
    if not 1 <= len(vstores) <= 3:
        raise ValueError(f"{len(vstores)} VSTORE values, where one to three are supported")
    coefficients = np.polyfit(vstores, values, len(vstores) - 1)[::-1]
    return "+".join(f"({value:.5f})" + "*vstore" * power for power, value in enumerate(coefficients))


def fit_line(vstores, values):
    """(offset, slope) of a value against VSTORE, or (value, 0) from a single VSTORE."""
    if len(vstores) == 1:
        return float(values[0]), 0.0
    slope, offset = np.polyfit(vstores, values, 1)
    return float(offset), float(slope)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--vstore", type=float, nargs="+", default=[1.6, 2.0, 2.4])
    parser.add_argument("--jobs", type=int, default=max(1, (os.cpu_count() or 2) - 1))
    parser.add_argument("--folder", default="build/thresholds")
    parser.add_argument("--sweep-from", metavar="CSV",
                        help="read the PCE points from a recorded results/pce_sweep.csv instead of simulating them "
                             "(for a change that leaves the main chain alone); the outputs say so")
    parser.add_argument("--sweep-origin", metavar="TEXT", help="what run made the --sweep-from points, for the outputs")
    parser.add_argument("--core", metavar="SPICE", help="rect_core from this extracted netlist instead of the schematic")
    # The crossovers lie between -14 and -10 dBm over the VSTORE range, so the sweep spans them with
    # 3 dB or more to spare. Each point costs about three CPU minutes with the extracted core.
    parser.add_argument("--lowest-dbm", type=float, default=-17.0)
    parser.add_argument("--highest-dbm", type=float, default=-6.0)
    args = parser.parse_args(argv)
    global CELLS, FLAT_CORE
    if args.core:
        CELLS = cells_with_core(args.core)
        FLAT_CORE = analog.core_is_flat(Path(args.core).read_text())
    if args.sweep_from and not args.sweep_origin:
        parser.error("--sweep-from needs --sweep-origin to say what run made the points")
    folder = Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    powers = np.arange(args.lowest_dbm, args.highest_dbm + 0.5, 1.0)
    failures = []

    # PCE SWEEPS
    points = [(folder, vstore, stages, prf) for vstore in args.vstore for stages in SETTINGS for prf in powers]
    if args.sweep_from:
        swept, source = recorded_sweep(args.sweep_from, args.sweep_origin, [point[1:] for point in points])
    else:
        swept, source = dict(zip([point[1:] for point in points], parallel(args.jobs, sweep_point, points))), None
    with open(analog.ROOT / "results/pce_sweep.csv", "w", newline="") as stream:
        if source:
            stream.write(f"# {source}\n")
        table = csv.writer(stream)
        table.writerow(["vstore_v", "stages", "prf_dbm", "pce_pct", "drift_pct"])
        for (vstore, stages, prf), (value, drift) in swept.items():
            table.writerow([vstore, stages, prf, f"{value:.4f}", f"{drift:.3f}"])

    # CROSSOVERS AND VMON THERE
    rows = []
    for vstore in args.vstore:
        curve = {stages: [swept[(vstore, stages, prf)][0] for prf in powers] for stages in SETTINGS}
        try:
            low = crossover.crossover_dbm(powers, curve[6], curve[4])
            high = crossover.crossover_dbm(powers, curve[4], curve[3])
        except crossover.CrossoverError as error:
            failures.append(f"VSTORE {vstore:g} V: {error}")
            continue
        rows.append({"vstore_v": vstore, "low_dbm": low, "high_dbm": high})
    # Both biases are simulated: the 500 nA levels serve the whole-circuit bench and the pce bench's
    # decision, the 5 nA levels the product. The 5 nA runs start 0.75 V above the 500 nA level, about
    # where they settled in the runs of 2026-12-23, which shortens their settling.
    jobs = [(row["vstore_v"], name, stages, row[f"{name}_dbm"]) for row in rows for name in ("low", "high") for stages in SETTINGS]
    fast = parallel(args.jobs, vmon, [(folder, vstore, stages, prf, "500n", 0.55 * vstore) for vstore, _, stages, prf in jobs])
    slow = parallel(args.jobs, vmon, [(folder, vstore, stages, prf, "5n", level + 0.75)
                                      for (vstore, _, stages, prf), (level, _) in zip(jobs, fast)])
    for bias, found in (("500n", fast), ("5n", slow)):
        for (vstore, name, stages, _), (level, drift) in zip(jobs, found):
            row = next(row for row in rows if row["vstore_v"] == vstore)
            row[f"vmon_{name}_{stages}_{bias}"], row[f"drift_{name}_{stages}_{bias}"] = level, drift
            if abs(drift) > SETTLED_MV_PER_US:
                failures.append(f"VSTORE {vstore:g} V, {bias}: VMON in {stages} stages at the {name} crossover still "
                                f"moves {drift:.2f} mV/us at the end of its run")

    # THRESHOLDS AND JUMP CHECK
    for row in rows:
        for bias in ("5n", "500n"):
            levels, found = crossover.decision_levels({(name, stages): row[f"vmon_{name}_{stages}_{bias}"]
                                                       for name in ("low", "high") for stages in SETTINGS})
            for key, value in levels.items():
                row[f"{key}_{bias}"] = value
            failures += [f"VSTORE {row['vstore_v']:g} V, {bias}: {failure}" for failure in found]

    # MID LEVEL OF THE WHOLE-CIRCUIT BENCH (500 nA)
    for row in rows:
        try:
            row["mid_500n_dbm"] = crossover.mid_level_dbm(
                row["low_dbm"], row["high_dbm"], row["lo_500n"], row["hi_500n"],
                (row["vmon_low_6_500n"], row["vmon_high_6_500n"]), (row["vmon_low_4_500n"], row["vmon_high_4_500n"]))
        except crossover.CrossoverError as error:
            failures.append(f"VSTORE {row['vstore_v']:g} V, mid level: {error}")
            row["mid_500n_dbm"] = (row["low_dbm"] + row["high_dbm"]) / 2

    write_results(rows, powers, swept, args, source, failures)
    for failure in failures:
        print(f"thresholds: {failure}", file=sys.stderr)
    return 1 if failures else 0


def write_results(rows, powers, swept, args, source, failures):
    stamp = datetime.date.today().isoformat()
    command = "python3 -m tools.thresholds " + " ".join(f"--vstore {v:g}" for v in args.vstore)
    command += f" --lowest-dbm {args.lowest_dbm:g} --highest-dbm {args.highest_dbm:g}"
    command += f" --core {args.core}" if args.core else ""
    command = f"{command} --sweep-from {args.sweep_from}" if args.sweep_from else f"make thresholds ({command})"
    if rows:
        names = list(rows[0])
        with open(analog.ROOT / "results/thresholds.csv", "w", newline="") as stream:
            stream.write(f"# {command}, tt, {stamp}\n")
            if source:
                stream.write(f"# {source}\n")
            table = csv.DictWriter(stream, names)
            table.writeheader()
            for row in rows:
                table.writerow({key: f"{value:.5g}" for key, value in row.items()})
        vstores = [row["vstore_v"] for row in rows]
        lines = [f"* Generated by tools/thresholds.py ({command}) on {stamp}. Do not edit.",
                 "* LO is VMON in four stages at the typical low crossover and HI VMON in three stages at the high one,",
                 "* each linear in VSTORE."]
        if source:
            lines.append(f"* {source}.")
        for bias in ("5n", "500n"):
            for name in ("lo", "hi"):
                offset, slope = fit_line(vstores, [row[f"{name}_{bias}"] for row in rows])
                lines.append(f".param vth_{name}_{bias}={{{offset:.4f}+{slope:.4f}*vstore}}")
        for name, values in (("prf_low_dbm", [row["low_dbm"] for row in rows]),
                             ("prf_high_dbm", [row["high_dbm"] for row in rows])):
            offset, slope = fit_line(vstores, values)
            lines.append(f".param {name}={{{offset:.3f}+{slope:.3f}*vstore}}")
        # The mid level is only a stimulus of the whole-circuit bench, which runs at the swept VSTOREs,
        # so it passes through each of them rather than along a line.
        lines.append("* The mid level passes through its value at each swept VSTORE.")
        lines.append(f".param prf_mid_500n_dbm={{{through_points(vstores, [row['mid_500n_dbm'] for row in rows])}}}")
        for failure in failures:
            lines.append(f"* failed: {failure}")
        (analog.ROOT / "benches/thresholds.inc").write_text("\n".join(lines) + "\n")
    plot(powers, swept, args.vstore, "extracted core" if args.core else "schematic")


def plot(powers, swept, vstores, netlist):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, len(vstores), figsize=(4 * len(vstores), 3.2), sharey=True, squeeze=False)
    for axis, vstore in zip(axes[0], vstores):
        for stages in SETTINGS:
            axis.plot(powers, [swept[(vstore, stages, prf)][0] for prf in powers], marker=".", label=f"{stages} stages")
        axis.set_title(f"VSTORE {vstore:g} V, tt, {netlist}")
        axis.set_xlabel("available power (dBm)")
        axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("PCE (%)")
    axes[0][0].legend()
    figure.tight_layout()
    figure.savefig(analog.ROOT / "results/pce_curves.png", dpi=90)


if __name__ == "__main__":
    sys.exit(main())
