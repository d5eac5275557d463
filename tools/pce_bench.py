"""PCE bench: the setting that the comparator and the FSM's rules pick at one input power, then its PCE
at 5 nA against the six-stage PCE. signoff runs it as a command, once per corner."""

import concurrent.futures
import os
import sys
from pathlib import Path

from tools import analog, pce, waves

# Next state for CS = 0 and CS = 1
NEXT = {"S6": ("S6", "S4H"), "S4H": ("S4L", "S3"), "S3": ("S4L", "S3"), "S4L": ("S6", "S4H")}

DECISION_S = 2e-6  # 500 nA: the hold node settles within a few hundred ns
DECISION_STEP_S = 50e-12  # as in make thresholds and the whole-circuit bench, whose levels it compares with
PCE_S = (1.2e-6, 2.4e-6)  # the longer run only where the shorter one has not settled to SETTLED_PCT
SETTLED_PCT = 1.0
VECTORS = ("v(vstore)", "i(vstore)", "v(vdd)", "i(vdd)", "v(vmon)", "v(cs)")


def environment():
    try:
        return {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("prf_dbm", "vstore", "vdd", "header", "netlist", "dir")}
    except KeyError as error:
        raise analog.RunError(f"{error.args[0]} is not set; the bench runs under signoff") from None


class Bench:
    def __init__(self, settings):
        self.prf_dbm, self.vstore, self.vdd = (float(settings[name]) for name in ("prf_dbm", "vstore", "vdd"))
        self.folder = Path(settings["dir"])
        # The netlist holds the listed cells; the kit's OR gate of the top level comes from its library.
        self.models = [f".include {settings['header']}", f".include {settings['netlist']}", f".include {analog.STDCELL}",
                       analog.parents(),
                       f".include {analog.ROOT / 'benches/thresholds.inc'}"]
        self.decisions = {}
        self.flat_core = analog.core_is_flat(Path(settings["netlist"]).read_text())

    def simulate(self, name, state, ibias, pair, stop_s, step_s=20e-12):
        text = analog.harvester_deck(self.models, [], state, self.prf_dbm, self.vstore, self.vdd, ibias,
                                     f"{{vth_lo_{pair}}}", f"{{vth_hi_{pair}}}", stop_s, f"{name}.txt", 0.45 * self.vstore,
                                     step_s=step_s, flat_core=self.flat_core)
        return analog.run(self.folder, name, text, *VECTORS)

    def cs(self, state):
        """CS of a state at 500 nA at the end of its run, with VMON's drift there in mV/us."""
        if state not in self.decisions:
            columns = self.simulate(f"decide_{state}", state, "500n", "500n", DECISION_S, DECISION_STEP_S)
            time, vmon, cs = columns["time"], columns["v(vmon)"], columns["v(cs)"]
            end = time[-1]
            level = waves.window_mean(time, cs, end - 50e-9, end)
            if 0.2 * self.vdd < level < 0.8 * self.vdd:
                raise analog.RunError(f"CS is {level:.3g} V at the end of the {state} run, between the rails")
            drift = (waves.window_mean(time, vmon, end - 0.1e-6, end) - waves.window_mean(time, vmon, end - 0.4e-6, end - 0.3e-6)) / 0.3e-6
            self.decisions[state] = (int(level > self.vdd / 2), drift * 1e-3, float(vmon[-1]))
        return self.decisions[state][0]

    def efficiency(self, stages):
        for stop_s in PCE_S:
            found = pce.harvest(self.simulate(f"pce_{stages}_{stop_s * 1e6:g}us", analog.SETTLED_STATE[stages], "5n", "5n", stop_s))
            if abs(found.drift_pct) < SETTLED_PCT:
                break
        return pce.pce_pct(found.power_w, self.prf_dbm), found.drift_pct


def tracked(start, cs_of):
    """Follow the state table from a start state until a state repeats; the stage counts of the loop."""
    visited, state = [], start
    while state not in visited:
        visited.append(state)
        state = NEXT[state][cs_of(state)]
    return sorted({analog.STAGES[one] for one in visited[visited.index(state):]})


def worst_settings(loops, results):
    """The worse setting of each start's loop by PCE, and the worse of the starts.

    loops maps a start state to the stage counts of its loop; results maps a stage count to (PCE, drift).
    """
    worst = {start: min(counts, key=lambda count: results[count][0]) for start, counts in loops.items()}
    return worst, min(worst.values(), key=lambda count: results[count][0])


def main():
    try:
        bench = Bench(environment())
        loops = {start: tracked(start, bench.cs) for start in ("S6", "S3")}
        needed = sorted({count for counts in loops.values() for count in counts} | {6})
        # The settings' PCE runs are independent, so they run side by side, each ngspice on one thread:
        # one after another they made the command the CI run's longest pole (about 22 minutes at -10 dBm).
        with concurrent.futures.ThreadPoolExecutor(max_workers=len(needed)) as pool:
            results = dict(zip(needed, pool.map(bench.efficiency, needed)))
    except (analog.RunError, waves.WaveError) as error:
        print(f"pce bench: {error}", file=sys.stderr)
        return 1

    # A loop through two settings counts as its worse one, and the worse start is reported.
    worst, picked = worst_settings(loops, results)
    for state, (cs, drift, vmon) in bench.decisions.items():
        print(f"cs_{state.lower()} = {cs}")
        print(f"vmon_{state.lower()}_v = {vmon:.5g}")
    for start, counts in loops.items():
        print(f"stages_from_{start.lower()} = {worst[start]}")
        print(f"cycling_from_{start.lower()} = {int(len(counts) > 1)}")
    print(f"stages = {picked}")
    print(f"pce_pct = {results[picked][0]:.5g}")
    print(f"pce6_pct = {results[6][0]:.5g}")
    print(f"gain_pts = {results[picked][0] - results[6][0]:.5g}")
    print(f"vmon_drift = {max(abs(drift) for _, drift, _ in bench.decisions.values()):.4g}")
    print(f"pce_drift_pct = {abs(results[picked][1]):.4g}")
    print(f"pce6_drift_pct = {abs(results[6][1]):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
