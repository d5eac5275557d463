# Generates doc/model_pce.png and doc/model_charge.png from results/model_sweeps.csv and results/model_charge.csv.

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
STYLES = {6: ("6 stages", "tab:blue"), 4: ("4 stages", "tab:orange"), 3: ("3 stages", "tab:green")}


def rows(path):
    lines = [line for line in Path(path).read_text().splitlines() if not line.startswith("#")]
    found = list(csv.DictReader(lines))
    if not found:
        raise SystemExit(f"plot_model: {path} has no rows")
    return found


def pce_figure(sweeps, output):
    voltages = sorted({float(row["vstore_v"]) for row in sweeps})
    figure, axes = plt.subplots(1, len(voltages), figsize=(9, 3), sharey=True, dpi=80)
    for axis, vstore in zip(axes, voltages):
        picked = [row for row in sweeps if float(row["vstore_v"]) == vstore]
        power = [float(row["prf_dbm"]) for row in picked]
        for stages, (label, colour) in STYLES.items():
            axis.plot(power, [float(row[f"pce{stages}_pct"]) for row in picked], color=colour, lw=1, label=label)
        axis.plot(power, [float(row["tracked_pce_pct"]) for row in picked], "k--", lw=1.2, label="tracked")
        axis.set_title(f"VSTORE {vstore:g} V", fontsize=9)
        axis.set_xlabel("available power (dBm)", fontsize=8)
        axis.set_ylim(0, 45)
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel("PCE (%)", fontsize=8)
    axes[0].legend(fontsize=7, loc="upper left")
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def charge_figure(record, output):
    time = [float(row["time_s"]) for row in record]
    figure, axis = plt.subplots(figsize=(6, 3), dpi=80)
    axis.plot(time, [float(row["vstore_v"]) for row in record], color="tab:blue", lw=1.2)
    axis.set_xlabel("time (s)", fontsize=8)
    axis.set_ylabel("VSTORE (V)", fontsize=8, color="tab:blue")
    stages = axis.twinx()
    stages.step(time, [int(row["stages"]) for row in record], where="post", color="tab:red", lw=1)
    stages.set_ylabel("stages", fontsize=8, color="tab:red")
    stages.set_ylim(2, 7)
    for each in (axis, stages):
        each.tick_params(labelsize=7)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main():
    pce_figure(rows(ROOT / "results/model_sweeps.csv"), ROOT / "doc/model_pce.png")
    charge_figure(rows(ROOT / "results/model_charge.csv"), ROOT / "doc/model_charge.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
