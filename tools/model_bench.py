"""Model bench: block runs at the corner, the Verilog-A model fitted to them, and the model's tracked PCE at
-10 dBm against the extracted transistors'. signoff runs it as a command, once per corner."""

import concurrent.futures
import math
import os
import subprocess
import sys
from pathlib import Path

from tools import analog, model_fit, pce, pce_bench, waves

TARGET_DBM = -10.0
# Fit points lie either side of the target, so the comparison is never a fit to its own point.
CHAIN_POINTS = ((4, -12.0), (4, -8.0), (3, -12.0), (3, -8.0), (6, -12.0))
MONITOR_VP = (0.6, 0.75, 0.9)
# At 5 nA the hold node takes tens of microseconds to settle, so the monitor is fitted at 50 and 500 nA
# and the diode law carries VMON down to the product's bias.
MONITOR_BIAS = ("50n", "500n")
MONITOR_S = {"50n": 3e-6, "500n": 1.5e-6}
SETTLED_MV_PER_US = 2.0
WORKERS = 2
OSDI = analog.ROOT / "build/model/harvester.osdi"
VECTORS = (*pce_bench.VECTORS, "v(rf)", "v(xdut.n1)")
THSEL = {state: analog.STATES[state][5] for state in analog.STATES}


def environment():
    try:
        found = {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("vstore", "vdd", "temp", "header", "netlist", "dir")}
    except KeyError as error:
        raise analog.RunError(f"{error.args[0]} is not set; the bench runs under signoff") from None
    return found | {"prf_dbm": str(TARGET_DBM)}


def amperes(text):
    """Bias current from its SPICE text (50n, 500n)."""
    return float(text[:-1]) * {"n": 1e-9, "u": 1e-6}[text[-1]]


# BLOCK RUNS

def chain_point(settings, stages, prf_dbm):
    """PCE at 5 nA in one setting and the RF amplitude over the same window, from harvester_analog."""
    bench = pce_bench.Bench(settings | {"prf_dbm": str(prf_dbm)})
    for stop_s in pce_bench.PCE_S:
        name = f"fit_{stages}_{prf_dbm:g}dbm_{stop_s * 1e6:g}us".replace("-", "m")
        text = analog.harvester_deck(bench.models, [], analog.SETTLED_STATE[stages], prf_dbm, bench.vstore, bench.vdd, "5n",
                                     "{vth_lo_5n}", "{vth_hi_5n}", stop_s, f"{name}.txt", 0.45 * bench.vstore,
                                     extra_save=("v(rf)", "v(xdut.n1)"), flat_core=bench.flat_core)
        columns = analog.run(bench.folder, name, text, *VECTORS)
        if abs(pce.harvest(columns).drift_pct) < pce_bench.SETTLED_PCT:
            break
    return chain_columns(columns, stages, prf_dbm, bench.vstore)


def chain_columns(columns, stages, prf_dbm, vstore):
    found = pce.harvest(columns)
    time, end = columns["time"], columns["time"][-1]
    vp, third = (model_fit.fundamental(time, columns["v(rf)"], end - found.window_s, end, harmonic=harmonic) for harmonic in (1, 3))
    n1 = waves.window_mean(time, columns["v(xdut.n1)"], end - found.window_s, end)
    return model_fit.ChainPoint(stages, prf_dbm, vstore, pce.pce_pct(found.power_w, prf_dbm), vp, third, n1), found.drift_pct


def monitor_deck(settings, vp, ibias, stop_s, output):
    """The monitor alone in four stages, RF driven at amplitude vp through 10 Ohm, its bleed from the bias cell."""
    vstore = float(settings["vstore"])
    # Preset a little above the typical level, from where the bleed pulls VMON down within a microsecond.
    start = max(0.1, 3.44 * vp - 0.18 * math.log1p(2 * amperes(ibias) / 1.6e-10) + 0.01)
    lines = [f"* monitor alone, four stages, {vp:g} V at RF, bias {ibias}",
             f".include {settings['header']}", f".include {settings['netlist']}",
             f".include {analog.ROOT / 'benches/board.inc'}",
             f".param vstore={vstore} vdd={settings['vdd']}",
             f"vrf DRIVE 0 sin(0 {vp} {analog.RF_HZ:g})", "rrf DRIVE RF 10",
             "xmon RF VMON NB N1 E4H E4HB E3H E3HB 0 monitor",
             "xbias IBIAS NB 0 VSTORE VSTORE 0 bias",
             f"xsource VSTORE IBIAS bias_source ibias={ibias}",
             "vstore VSTORE 0 {vstore}", "vn1 N1 0 {vstore/6}",
             "ve4h E4H 0 {vstore}", "ve4hb E4HB 0 0", "ve3h E3H 0 0", "ve3hb E3HB 0 {vstore}",
             analog.SHUNT, f".ic v(vmon)={start:.4f}",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "save v(vmon)",
             f"tran 20p {stop_s:g} 0 20p", f"wrdata {output} v(vmon)", "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def monitor_point(settings, vp, ibias):
    """Settled VMON of the monitor alone, and its drift over the last 0.4 us in mV/us."""
    name = f"monitor_{vp:g}_{ibias}"
    stop_s = MONITOR_S[ibias]
    columns = analog.run(settings["dir"], name, monitor_deck(settings, vp, ibias, stop_s, f"{name}.txt"), "v(vmon)")
    last, drift = settled(columns)
    if abs(drift) > SETTLED_MV_PER_US:
        raise analog.RunError(f"VMON of {name} still moves {drift:.2f} mV/us at the end of its run")
    return model_fit.MonitorPoint(vp, amperes(ibias), last), drift


def settled(columns):
    """VMON over the last 0.1 us and its drift from 0.4 us earlier, in mV/us."""
    time, level = columns["time"], columns["v(vmon)"]
    last = waves.window_mean(time, level, time[-1] - 0.1e-6, time[-1])
    earlier = waves.window_mean(time, level, time[-1] - 0.5e-6, time[-1] - 0.4e-6)
    return last, (last - earlier) / 0.4e-6 * 1e-3


def transistor_tracked(settings):
    """Tracked PCE at the target power from the extracted transistors, exactly as the pce bench takes it."""
    bench = pce_bench.Bench(settings)
    loops = {start: pce_bench.tracked(start, bench.cs) for start in ("S6", "S3")}
    needed = sorted({count for counts in loops.values() for count in counts})
    results = {count: bench.efficiency(count) for count in needed}
    worst, picked = pce_bench.worst_settings(loops, results)
    return picked, results[picked], worst, bench.decisions


# MODEL RUN

def model_card(name, values, temp_c, ibias):
    parameters = {**model_fit.BOARD, **model_fit.FIXED, **values, "ibias": ibias}
    return f".model {name} harvester " + " ".join(f"{key}={value:.8g}" for key, value in parameters.items())


def run_model(folder, values, temp_c, vstore, prf_dbm):
    """Operating points of the Verilog-A model in every setting at both biases: VMON, output current and amplitude."""
    folder = Path(folder) / "model"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {OSDI}\n")
    lines = [f"* harvester model at {prf_dbm:g} dBm, VSTORE {vstore:g} V", f".temp {temp_c}",
             f"vprf PRF 0 {prf_dbm}", f"vstore VSTORE 0 {vstore}"]
    names = []
    for bias in ("5n", "500n"):
        lines.append(model_card(f"harvester_{bias}", values, temp_c, amperes(bias)))
        for stages in model_fit.SETTINGS:
            tag = f"{stages}_{bias}"
            lines += [f"vstages_{tag} STAGES_{tag} 0 {stages}", f"vsense_{tag} STORE_{tag} VSTORE 0",
                      f"nmodel_{tag} PRF STAGES_{tag} STORE_{tag} VMON_{tag} VRF_{tag} harvester_{bias}"]
            names += [f"vmon_{tag}", f"iout_{tag}", f"vrf_{tag}"]
    prints = []
    for name in names:
        kind, tag = name.split("_", 1)
        expression = {"vmon": f"v(VMON_{tag})", "iout": f"i(vsense_{tag})", "vrf": f"v(VRF_{tag})"}[kind]
        prints.append(f"let {name} = {expression}")
        prints.append(f"print {name}")
    lines += [".control", "op", *prints, ".endc", ".end"]
    path = folder / "model.sp"
    path.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / "model.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "error" in (done.stdout + done.stderr).lower():
        raise analog.RunError(f"the model run failed; see {folder / 'model.log'}")
    return model_fit.printed(done.stdout, names)


def model_tracked(found, thresholds, vstore, prf_dbm):
    """The model's tracked setting, decided at 500 nA against the 500 nA pair as the pce bench does, and its PCE at 5 nA."""
    low, high = model_fit.thresholds_at(thresholds, vstore, "500n")

    def cs(state):
        level = found[f"vmon_{analog.STAGES[state]}_500n"]
        return int(level > (high if THSEL[state] else low))

    loops = {start: pce_bench.tracked(start, cs) for start in ("S6", "S3")}
    results = {stages: (100 * vstore * found[f"iout_{stages}_5n"] / pce.available_w(prf_dbm), 0.0) for stages in model_fit.SETTINGS}
    worst, picked = pce_bench.worst_settings(loops, results)
    return picked, results[picked][0], results


def report_block_runs(chain, monitor, decisions, picked, transistor):
    for point, drift in chain:
        tag = f"{point.stages}_m{abs(point.prf_dbm):g}dbm"
        print(f"fit_pce_{tag}_pct = {point.pce_pct:.5g}")
        print(f"fit_vrf_{tag}_v = {point.vp:.5g}")
        print(f"fit_third_{tag}_mv = {point.third * 1e3:.4g}")
        print(f"fit_n1_{tag}_v = {point.n1:.5g}")
        print(f"fit_drift_{tag}_pct = {abs(drift):.4g}")
    for point, drift in monitor:
        print(f"fit_vmon_{point.vp * 1000:.0f}mv_{point.ibias * 1e9:.0f}n_v = {point.vmon:.5g}")
    for state, (cs, drift, vmon) in decisions.items():
        print(f"vmon_{state.lower()}_v = {vmon:.5g}")
    print(f"stages = {picked}")
    print(f"pce_pct = {transistor[0]:.5g}")
    print(f"pce_drift_pct = {abs(transistor[1]):.4g}")


def main():
    try:
        settings = environment()
        vstore, temp_c = float(settings["vstore"]), float(settings["temp"])
        thresholds = model_fit.threshold_lines(analog.ROOT / "benches/thresholds.inc")
        if not OSDI.is_file():
            raise analog.RunError(f"{OSDI} is missing; make model builds it")

        # BLOCK RUNS
        # The transistors' decisions run one after another, so they hold one worker while the fit runs share the rest.
        with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
            tracked = pool.submit(transistor_tracked, settings)
            chain = [pool.submit(chain_point, settings, stages, prf_dbm) for stages, prf_dbm in CHAIN_POINTS]
            monitor = [pool.submit(monitor_point, settings, vp, bias) for vp in MONITOR_VP for bias in MONITOR_BIAS]
            chain = [future.result() for future in chain]
            monitor = [future.result() for future in monitor]
            picked, transistor, worst, decisions = tracked.result()
        report_block_runs(chain, monitor, decisions, picked, transistor)

        # FIT AND MODEL
        monitor_values, monitor_errors = model_fit.fit_monitor([point for point, _ in monitor], temp_c)
        chain_values, chain_errors = model_fit.fit_chain([point for point, _ in chain], monitor_values, temp_c)
        values = chain_values | monitor_values
        found = run_model(settings["dir"], values, temp_c, vstore, TARGET_DBM)
        model_stages, model_pct, model_results = model_tracked(found, thresholds, vstore, TARGET_DBM)
    except (analog.RunError, waves.WaveError, model_fit.FitError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    params = model_fit.Parameters(values, temp_c)
    for name, value in values.items():
        print(f"{name} = {value:.5g}")
    for bias in ("5n", "500n"):
        print(f"rmon_{bias}_kohm = {model_fit.monitor_resistance(params, 4, amperes(bias)) * 1e-3:.5g}")
    print(f"chain_fit_rms = {float((chain_errors ** 2).mean() ** 0.5):.4g}")
    print(f"monitor_fit_rms_mv = {float((monitor_errors ** 2).mean() ** 0.5) * 1e3:.4g}")
    for stages in model_fit.SETTINGS:
        print(f"model_pce{stages}_pct = {model_results[stages][0]:.5g}")
        print(f"model_vmon{stages}_500n_v = {found[f'vmon_{stages}_500n']:.5g}")
        print(f"model_vrf{stages}_v = {found[f'vrf_{stages}_5n']:.5g}")
    print(f"model_stages = {model_stages}")
    print(f"model_pce_pct = {model_pct:.5g}")
    print(f"error_pts = {model_pct - transistor[0]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
