# Writes doc/thresholds_5n.png, doc/pce_sweep.png and doc/wake_cs.png from benches/thresholds.inc, results/thresholds.csv, results/pce_sweep.csv and a wake run folder: python3 -m tools.plot_datasheet RUN_FOLDER
import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SETTINGS = (6, 4, 3)
CORNERS = ("tt", "slow_cold", "fast_hot")


def threshold_lines(path):
    """{name: (offset, slope)} for the four .param vth_* lines of a thresholds.inc."""
    found = {}
    for line in Path(path).read_text().splitlines():
        match = re.fullmatch(r"\.param (vth_(?:lo|hi)_(?:5n|500n))=\{([-+0-9.e]+)\+([-+0-9.e]+)\*vstore\}", line.strip())
        if match:
            found[match[1]] = (float(match[2]), float(match[3]))
    missing = {"vth_lo_5n", "vth_hi_5n", "vth_lo_500n", "vth_hi_500n"} - set(found)
    if missing:
        raise SystemExit(f"plot_datasheet: {path} has no line for {', '.join(sorted(missing))}")
    return found


def recorded_rows(path, columns):
    """Rows of a results CSV (comment lines skipped) as dicts of floats, each holding every named column."""
    lines = [line for line in Path(path).read_text().splitlines() if line and not line.startswith("#")]
    rows = []
    for row in csv.DictReader(lines):
        try:
            rows.append({name: float(row[name]) for name in columns})
        except (KeyError, TypeError, ValueError) as error:
            raise SystemExit(f"plot_datasheet: {path}: unreadable row {row}: {error}")
    if not rows:
        raise SystemExit(f"plot_datasheet: {path} holds no rows")
    return rows


def wake_wave(path):
    """(time after PD falls in us, PD, CS) from a wake_wave.txt written by wrdata."""
    lines = Path(path).read_text().splitlines()
    if not lines or lines[0].split() != ["time", "v(pd)", "v(cs)"]:
        raise SystemExit(f"plot_datasheet: {path} does not start with the columns time, v(pd), v(cs)")
    try:
        data = np.array([[float(value) for value in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise SystemExit(f"plot_datasheet: {path}: unreadable line: {error}")
    if data.ndim != 2 or data.shape[1] != 3 or len(data) < 2:
        raise SystemExit(f"plot_datasheet: {path} holds no three-column waveform")
    time, pd, cs = data.T
    low = np.nonzero(pd < pd[0] / 2)[0]
    if pd[0] <= 0 or not len(low):
        raise SystemExit(f"plot_datasheet: PD never falls in {path}")
    return (time - time[low[0]]) * 1e6, pd, cs


# THRESHOLDS AGAINST VSTORE
def plot_thresholds(inc, table, png):
    lines = threshold_lines(inc)
    rows = recorded_rows(table, ["vstore_v", "lo_5n", "hi_5n", "vmon_low_6_5n", "vmon_high_4_5n"])
    vstore = np.linspace(1.6, 2.4, 9)
    swept = [row["vstore_v"] for row in rows]

    figure, axis = plt.subplots(figsize=(5, 3.4))
    for name, label, color in (("vth_lo_5n", "VTH_LO", "tab:blue"), ("vth_hi_5n", "VTH_HI", "tab:red")):
        offset, slope = lines[name]
        axis.plot(vstore, offset + slope * vstore, color=color, label=f"{label} = {offset:.4f} + {slope:.4f} VSTORE")
    axis.plot(swept, [row["lo_5n"] for row in rows], "o", color="tab:blue", label="VMON, 4 stages, low crossover")
    axis.plot(swept, [row["hi_5n"] for row in rows], "o", color="tab:red", label="VMON, 3 stages, high crossover")
    axis.plot(swept, [row["vmon_low_6_5n"] for row in rows], "v", mfc="none", color="tab:blue",
              label="VMON, 6 stages, low crossover")
    axis.plot(swept, [row["vmon_high_4_5n"] for row in rows], "v", mfc="none", color="tab:red",
              label="VMON, 4 stages, high crossover")
    axis.set_xlabel("VSTORE (V)")
    axis.set_ylabel("V")
    axis.set_title("Thresholds at 5 nA, tt, 27 C, extracted core", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=6.5)
    figure.tight_layout()
    figure.savefig(png, dpi=80)
    plt.close(figure)


# PCE AGAINST INPUT POWER
def plot_pce(table, png):
    rows = recorded_rows(table, ["vstore_v", "stages", "prf_dbm", "pce_pct"])
    vstores = sorted({row["vstore_v"] for row in rows})

    figure, axes = plt.subplots(1, len(vstores), figsize=(3 * len(vstores), 2.8), sharey=True, squeeze=False)
    for axis, vstore in zip(axes[0], vstores):
        for stages in SETTINGS:
            points = sorted((row["prf_dbm"], row["pce_pct"]) for row in rows
                            if row["vstore_v"] == vstore and row["stages"] == stages)
            if not points:
                raise SystemExit(f"plot_datasheet: {table} has no {stages}-stage point at VSTORE {vstore:g} V")
            axis.plot(*zip(*points), marker=".", label=f"{stages} stages")
        axis.set_title(f"VSTORE {vstore:g} V, tt, extracted core", fontsize=8)
        axis.set_xlabel("available power (dBm)")
        axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("PCE (%)")
    axes[0][0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(png, dpi=80)
    plt.close(figure)


# CS AFTER PD FALLS
def plot_wake(run_folder, png):
    figure, axis = plt.subplots(figsize=(5, 2.8))
    for corner in CORNERS:
        time, pd, cs = wake_wave(Path(run_folder, "spec/wake", corner, "wake_wave.txt"))
        shown = (time >= -5) & (time <= 60)
        axis.plot(time[shown], cs[shown], label=f"CS, {corner}")
        if corner == "tt":
            axis.plot(time[shown], pd[shown], color="grey", linestyle="--", label="PD, tt")
    axis.set_xlabel("time after PD falls (us)")
    axis.set_ylabel("V")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(png, dpi=80)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plots of the datasheet.")
    parser.add_argument("run_folder", help="--out folder of signoff sim signoff/harvester.toml wake")
    parser.add_argument("--doc", default=str(ROOT / "doc"))
    args = parser.parse_args(argv)

    doc = Path(args.doc)
    plot_thresholds(ROOT / "benches/thresholds.inc", ROOT / "results/thresholds.csv", doc / "thresholds_5n.png")
    plot_pce(ROOT / "results/pce_sweep.csv", doc / "pce_sweep.png")
    plot_wake(args.run_folder, doc / "wake_cs.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
