"""Each block's shortest bench at the crossings of the specification's ranges (make crossings).

Runs `signoff sim benches/crossings.toml BENCH --corner CORNER` for every bench and crossing, and writes
results/crossings.md with the command, date and figures of each run, each figure against its limit.
Exits non-zero if a run gives no figures or a figure misses its limit, after writing the table.
"""

import argparse
import concurrent.futures
import datetime
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/crossings.toml"
CORNERS = ("slow_cold_1v6", "slow_cold_2v4", "fast_hot_low_vdd", "slow_bcs_passives", "fast_wcs_passives")

# bench: (--at values, {figure: (low, high)})
BENCHES = {
    "startup": ("", {"vmax_short_mv": (None, 100)}),
    "wake": ("", {"t_us": (None, 50)}),
    "trip": ("", {"lo_error_mv": (-50, 50), "hi_error_mv": (-50, 50)}),
    "clamp": ("prf_dbm=0,setting=4", {"t6_max_v": (None, 3.3), "vmax_short_mv": (None, 100)}),
    "core": ("prf_dbm=-10", {"pce_pct": (15, None), "pce_drift_pct": (None, 1)}),
    "sens": ("prf_dbm=-14", {"pout_uw": (0.5, None), "pout_drift_pct": (-1, 1)}),
    "power": ("", {"active_nw": (None, 100), "pd_nw": (None, 10)}),
}


def command(bench, corner):
    at, _ = BENCHES[bench]
    words = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0",
             "--out", f"build/crossings/{bench}_{corner}"]
    # One --at for each parameter: signoff sim reads the commas of one --at as a list of values.
    return words + [word for pair in at.split(",") if pair for word in ("--at", pair)]


def figures(text, bench, corner):
    """{name: value} from the line that signoff sim prints for the run, 'BENCH CORNER ...: name=value, ...'."""
    found = {}
    for line in text.splitlines():
        match = re.match(rf"^{bench} {corner}\b[^:]*:\s*(.*)$", line.strip())
        if match:
            for name, value in re.findall(r"(\w+)=([-+0-9.eE]+|nan)", match[1]):
                found[name] = float(value)
    return found


def judge(value, bounds):
    low, high = bounds
    if value != value:
        return "no value"
    if low is not None and value < low:
        return "missed"
    if high is not None and value > high:
        return "missed"
    return "met"


def run(job, resume=False):
    """Runs one bench at one crossing; with resume, a run whose printed output was kept is read back instead."""
    bench, corner = job
    words = command(bench, corner)
    kept = ROOT / f"build/crossings/{bench}_{corner}.out"
    if resume and kept.is_file():
        stdout, stderr = kept.read_text(), ""
    else:
        done = subprocess.run(words, cwd=ROOT, capture_output=True, text=True)
        stdout, stderr = done.stdout, done.stderr
        if figures(stdout, bench, corner):
            kept.parent.mkdir(parents=True, exist_ok=True)
            kept.write_text(stdout)
    return job, words, figures(stdout, bench, corner), stdout[-400:] + stderr[-400:]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--bench", nargs="*", default=list(BENCHES))
    parser.add_argument("--resume", action="store_true",
                        help="read back the runs kept in build/crossings from an earlier call instead of running them again")
    args = parser.parse_args(argv)
    unknown = [bench for bench in args.bench if bench not in BENCHES]
    if unknown:
        parser.error(f"no crossing bench {', '.join(unknown)}")
    jobs = [(bench, corner) for bench in args.bench for corner in CORNERS]
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda job: run(job, args.resume), jobs))

    stamp = datetime.date.today().isoformat()
    lines = ["# Crossings", "",
             f"Each block's shortest bench at the crossings of the specification's ranges, written on {stamp} by "
             "tools/crossings.py (make crossings; with --resume it reads back runs kept in build/crossings by an earlier call) "
             "(`benches/crossings.toml`). The rectifier core is the extracted one; every other "
             "block is its schematic. Limits are the specification's and the project's rows; the power rows are set at "
             "the typical corner only and are printed here for information.", "",
             "| Crossing | Process | VDD | T | Passives | VSTORE |", "|---|---|---|---|---|---|",
             "| slow_cold_1v6 | ss | 1.08 V | 0 C | wcs | 1.6 V |",
             "| slow_cold_2v4 | ss | 1.08 V | 0 C | wcs | 2.4 V |",
             "| fast_hot_low_vdd | ff | 1.08 V | 70 C | bcs | 1.6 V |",
             "| slow_bcs_passives | ss | 1.08 V | 0 C | bcs | 2.0 V |",
             "| fast_wcs_passives | ff | 1.32 V | 70 C | wcs | 2.0 V |", "",
             "| Bench | Crossing | Command | Figure | Value | Limit | Result |", "|---|---|---|---|---|---|---|"]
    failed = 0
    for (bench, corner), words, found, tail in results:
        limits = BENCHES[bench][1]
        for name, bounds in limits.items():
            value = found.get(name, float("nan"))
            result = judge(value, bounds)
            if bench == "power":
                result = f"{result} (row at tt only)"
            elif result != "met":
                failed += 1
            limit = " to ".join(str(bound) for bound in bounds if bound is not None)
            limit = (f"at least {bounds[0]}" if bounds[1] is None else f"at most {bounds[1]}" if bounds[0] is None else limit)
            lines.append(f"| {bench} | {corner} | `{' '.join(words)}` | {name} | {value:.4g} | {limit} | {result} |")
        if not found:
            lines.append(f"| {bench} | {corner} | | | | | no figures: {tail.strip().splitlines()[-1] if tail.strip() else 'no output'} |")
    (ROOT / "results/crossings.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
