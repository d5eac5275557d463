"""Recorded mismatch runs of the decision path, outside CI (make mismatch).

Runs, each with signoff's fixed seeds:
  - the trip rows' 30 samples at slow_cold and fast_hot (CI runs them at tt only);
  - 30 samples of VMON in four stages at each typical crossover (vmon bench: monitor with the chain,
    500 nA, VSTORE 2.0 V at tt), and the nominal VMON 0.5 dB either side of each crossover for its
    slope in mV per dB.
Writes results/mismatch.md with the command, date and figures of each run, and the threshold accuracy
in dB: 3 sigma of VMON, and of VMON and the trip error together, each divided by VMON's slope.
Exits non-zero if any run gives no figures.
"""

import argparse
import concurrent.futures
import datetime
import math
import re
import subprocess
import sys
from pathlib import Path

from tools.crossings import figures

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/harvester.toml"
SAMPLES = 30
SLOPE_DB = 0.5
CROSSOVERS = {1: "low", 2: "high"}


def mismatch_line(text, bench, corner):
    """{figure: (low, high, sigma)} from 'BENCH CORNER ... mismatch: name=lo..hi(sigma s), ...'."""
    for line in text.splitlines():
        match = re.match(rf"^{bench} {corner}\b[^:]*mismatch:\s*(.*)$", line.strip())
        if match:
            found = {}
            for name, low, high, sigma in re.findall(
                    r"(\w+)=([-+0-9.eE]+)\.\.([-+0-9.eE]+)\(sigma ([-+0-9.eE]+)\)", match[1]):
                found[name] = (float(low), float(high), float(sigma))
            if not found:
                raise ValueError(f"unparsed mismatch line: {line.strip()}")
            return found
    return {}


def row_lines(text):
    """The 'row ...' verdict lines that signoff sim prints."""
    return [line.strip() for line in text.splitlines() if line.startswith("row ")]


def jobs():
    out = []
    for corner in ("slow_cold", "fast_hot"):
        out.append(("trip", corner, None, ["trip", "--corner", corner, "--samples", str(SAMPLES)]))
    for number, name in CROSSOVERS.items():
        out.append(("vmon", "tt", f"{name} samples",
                    ["vmon", "--corner", "tt", "--samples", str(SAMPLES), "--at", f"crossover={number}"]))
        for offset in (-SLOPE_DB, SLOPE_DB):
            out.append(("vmon", "tt", f"{name} {offset:+g} dB",
                        ["vmon", "--corner", "tt", "--samples", "0", "--at", f"crossover={number}",
                         "--at", f"offset_db={offset:g}"]))
    return out


def run(job, cores):
    bench, corner, label, words = job
    folder = f"build/mismatch/{bench}_{corner}_{(label or 'rows').replace(' ', '_')}"
    command = ["signoff", "sim", CONFIG] + words + ["-j", str(cores), "--out", folder]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    return job, command, done.stdout + done.stderr


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--jobs", type=int, default=7)
    args = parser.parse_args(argv)
    todo = jobs()
    single = [job for job in todo if job[3][job[3].index("--samples") + 1] == "0"]
    sampled = [job for job in todo if job not in single]
    # The single runs go side by side on one core each; each sampled run then spreads over all the cores.
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(len(single), args.jobs))) as pool:
        results = list(pool.map(lambda job: run(job, 1), single))
    results += [run(job, args.jobs) for job in sampled]

    stamp = datetime.date.today().isoformat()
    lines = ["# Mismatch of the decision path", "",
             f"Recorded on {stamp} by `make mismatch` (tools/mismatch.py), with signoff's fixed seeds. The rectifier core "
             "is the extracted one; every other block is its schematic. These are recorded runs, not CI rows.", ""]
    failed = []
    trip = {}
    vmon_sigma = {}
    vmon_slope = {}
    nominal = {}
    for (bench, corner, label, _), command, text in results:
        try:
            if bench == "trip":
                found = mismatch_line(text, bench, corner)
                if not found:
                    raise ValueError("no mismatch line")
                trip[corner] = (found, row_lines(text), command)
            elif label.endswith("samples"):
                found = mismatch_line(text, bench, corner)
                if "vmon_v" not in found:
                    raise ValueError("no vmon_v samples")
                vmon_sigma[label.split()[0]] = (found["vmon_v"], command)
            else:
                found = figures(text, bench, corner)
                if "vmon_v" not in found:
                    raise ValueError("no vmon_v")
                name, offset = label.split()[0], float(label.split()[1])
                nominal.setdefault(name, {})[offset] = (found["vmon_v"], command)
        except ValueError as error:
            tail = text.strip().splitlines()[-1] if text.strip() else "no output"
            failed.append(f"{' '.join(command)}: {error} ({tail})")
    for name, points in nominal.items():
        if len(points) == 2:
            vmon_slope[name] = (points[SLOPE_DB][0] - points[-SLOPE_DB][0]) / (2 * SLOPE_DB) * 1e3

    lines += ["## Trip rows at slow_cold and fast_hot (30 samples each)", "",
              "| Corner | Command | Trip error, low threshold (mV) | Trip error, high threshold (mV) |", "|---|---|---|---|"]
    for corner in ("slow_cold", "fast_hot"):
        if corner not in trip:
            lines.append(f"| {corner} | | no figures | no figures |")
            continue
        found, rows, command = trip[corner]
        cells = []
        for figure in ("lo_error_mv", "hi_error_mv"):
            low, high, sigma = found[figure]
            cells.append(f"{low:.2f} to {high:.2f}, sigma {sigma:.2f}, 3 sigma {3 * sigma:.2f}")
        lines.append(f"| {corner} | `{' '.join(command)}` | {cells[0]} | {cells[1]} |")
    for corner in trip:
        lines += ["", f"signoff's verdicts at {corner}:", ""] + [f"- {row}" for row in trip[corner][1]]

    lines += ["", "## VMON in four stages at the typical crossovers (tt, 500 nA, VSTORE 2.0 V)", "",
              "| Crossover | Samples | VMON (V) | sigma (mV) | Slope (mV/dB) | 3 sigma of VMON (dB) | with the tt trip error (dB) |",
              "|---|---|---|---|---|---|---|"]
    for name in CROSSOVERS.values():
        if name not in vmon_sigma or name not in vmon_slope:
            lines.append(f"| {name} | | no figures | | | | |")
            continue
        (low, high, sigma), command = vmon_sigma[name]
        slope = vmon_slope[name]
        sigma_mv = sigma * 1e3
        trip_sigma = [trip[c][0]["lo_error_mv" if name == "low" else "hi_error_mv"][2] for c in trip]
        worst_trip = max(trip_sigma) if trip_sigma else float("nan")
        both = math.hypot(sigma_mv, worst_trip)
        lines.append(f"| {name} | {SAMPLES} | {low:.4f} to {high:.4f} | {sigma_mv:.2f} | {slope:.1f} | "
                     f"{3 * sigma_mv / slope:.2f} | {3 * both / slope:.2f} (trip sigma {worst_trip:.2f} mV, the worse of "
                     "slow_cold and fast_hot) |")
    lines += ["", "Commands:", ""]
    for name in CROSSOVERS.values():
        if name in vmon_sigma:
            lines.append(f"- `{' '.join(vmon_sigma[name][1])}`")
        for offset, (value, command) in sorted(nominal.get(name, {}).items()):
            lines.append(f"- `{' '.join(command)}`: VMON {value:.4f} V")
    if failed:
        lines += ["", "## Runs without figures", ""] + [f"- {item}" for item in failed]
    (ROOT / "results/mismatch.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
