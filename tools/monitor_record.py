"""Recorded monitor run at -6 dBm in six stages: settled VMON and output resistance at the 5 nA bias.

Writes results/monitor_m6dbm.txt, which the wake, trip and power benches cite.
"""

import argparse
import concurrent.futures
import datetime
import math
import sys
from pathlib import Path

from tools import analog, model_fit, thresholds

# Copies of NB bled in each setting, as the model takes them from spice/monitor.spice.
BLEED_COPIES = {stages: setting[3] for stages, setting in model_fit.SETTINGS.items()}
CORE = "build/extracted/rect_core_merged.spice"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--prf-dbm", type=float, default=-6.0)
    parser.add_argument("--vstore", type=float, default=2.0)
    parser.add_argument("--folder", default="build/monitor_record")
    parser.add_argument("--core", default=CORE, help="rect_core from this extracted netlist")
    args = parser.parse_args(argv)
    folder = Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    thresholds.spiceinit(folder)
    core = analog.ROOT / args.core
    if not core.is_file():
        print(f"monitor_record: no extracted core at {core} (make extracted)", file=sys.stderr)
        return 1
    thresholds.CELLS = thresholds.cells_with_core(core)
    thresholds.FLAT_CORE = analog.core_is_flat(core.read_text())
    start = 0.55 * args.vstore
    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
            runs = [pool.submit(thresholds.vmon, folder, args.vstore, stages, args.prf_dbm, ibias, start)
                    for stages, ibias in ((6, "500n"), (4, "500n"), (4, "50n"))]
            (six, six_drift), (four, _), (four_slow, _) = (run.result() for run in runs)
        decade = four_slow - four
    except (analog.RunError, thresholds.waves.WaveError) as error:
        print(f"monitor_record: {error}", file=sys.stderr)
        return 1
    level = six + 2 * decade
    bleeds = {stages: 5e-9 * copies for stages, copies in BLEED_COPIES.items()}
    resistances = {stages: decade / math.log(10) / bleed for stages, bleed in bleeds.items()}
    text = f"""Monitor voltage and output resistance at {args.prf_dbm:g} dBm, six stages, 5 nA bias
Command: python3 -m tools.monitor_record (tt, 27 C, VSTORE {args.vstore:g} V), {datetime.date.today().isoformat()}
Circuit: harvester_analog with rect_core from {args.core} and every other block as its schematic, board source and L-match

| Quantity | Value |
|---|---|
| VMON, six stages, 500 nA bias | {six:.4f} V (drift {six_drift:.3g} mV/us at the end of the run) |
| VMON step per decade of bleed, four stages, 500 to 50 nA | {decade:.4f} V |
| VMON, six stages, 5 nA bias | {level:.4f} V |
| Bleed at 5 nA in six, four and three stages | {bleeds[6] * 1e9:.1f}, {bleeds[4] * 1e9:.1f}, {bleeds[3] * 1e9:.1f} nA |
| Output resistance at those bleeds | {resistances[6] / 1e6:.0f}, {resistances[4] / 1e6:.0f}, {resistances[3] / 1e6:.0f} MOhm |

The hold node settles with tens of microseconds at 5 nA, so the 5 nA level is the 500 nA level plus
two decade steps rather than a run of its own. Each output resistance is the decade step over
ln(10) times that setting's bleed, the slope of VMON against bleed current in weak inversion.
"""
    (analog.ROOT / "results/monitor_m6dbm.txt").write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
