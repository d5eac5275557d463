# Design notes

Failures met while building the macro, each with its cause and the fix. Figures are from schematic runs at tt, VSTORE 2.0 V, unless a note says otherwise. The notes under "Corners and the drawn core" come from the second round of work, after the first cut met function_tt.

## Rectifier core

- **Clamp too weak.** With 40 um diodes whose wells sat on their sources, T6 reached 3.50 V (VSTORE 2.0 V) and 3.95 V (2.4 V) at 0 dBm in four stages. The wells were moved to the gate and drain node, which carries 17 times the current at 1.3 V, and the devices were widened.
- **The clamp ate the four-stage setting.** Once the clamp held T6, the idle pair (stages 5 and 6) pumped about 19 uA through it at -10 dBm, four times the output current, and four stages reached only 9.9 % PCE. No four-stage crossover existed. A transmission gate between T4 and the input of stage 5 now opens in four stages, so the idle pair floats and the clamp carries only leakage. Four-stage PCE rose to 27 % at -10 dBm and T6 stays at 2.8 V at 0 dBm.
- **Floating idle pair read as harvested power.** With the pair released, a preset of T6 above VSTORE drained through the clamp for microseconds and showed as a steady 2 % PCE in four stages down to -22 dBm, which hid the low crossover. The idle pair is now preset at VSTORE with no step across it, which brought the -22 dBm point to -0.7 %, the same draw as the other settings.
- **L-match sharper than the settings.** A 25 fF change at the RF node moved three-stage PCE at -10 dBm from 32 % to 27 %. Each setting matches best where its input resistance meets the match, and the pinned amplitudes of 6, 4 and 3 stages put those powers only 1 to 2 dB apart, so the crossovers sit about 1.1 dB apart whatever the tuning. The match was retuned (72 nH, 0.17 pF) so that the crossovers lie near -12.6 and -11.5 dBm, above the -14 dBm window of the whole-circuit run.
- **VMAX sags below VSTORE at slow_cold in four stages.** In the clamp bench at 0 dBm VMAX peaked at 1.66 V with VSTORE at 2.0 V and at 2.06 V with VSTORE at 2.4 V (signoff sim clamp --corner slow_cold, 2026-12-23). See "VMAX started below its preset" below for the cause.

## Monitor

- **VMON too low at 500 nA.** With 1 um diodes and 40 fF pumps VMON was 0.43 V at -14 dBm. Diodes of 4 um and pumps of 150 fF give about 1.15 V at the low crossover. Wider diodes lower VMON again (48 um: 0.05 V), because their reverse leakage grows faster than their forward conduction.
- **Switched coupling caps detuned the match.** A first correction of the stage-count jump switched caps from the pumped nodes to ground. It worked on VMON but added about 30 fF at the RF node in four and three stages, which cut four-stage PCE at -12.5 dBm from 19.5 % to 14.6 %. The correction now switches the bleed instead, which leaves the RF node alone.
- **A larger bleed reversed the settings at 500 nA.** To lower the 5 nA thresholds (next note), the bleed was made seven times larger in every setting. At 500 nA the four- and three-stage bleeds (4 and 9 uA) then took the monitor's diodes out of weak inversion, and at VSTORE 2.0 V six stages read 147 mV above four at the low crossover, twice the threshold spacing (make thresholds with that monitor, 2026-12-23, results not kept). The bleed went back to a seventh of a copy in six stages, and the comparator's range was widened instead.
- **The jumps move with VSTORE (open).** The switched bleed corrects VMON by a fixed step per setting, while the step it corrects changes with VSTORE. With jumps taken as VMON in four less VMON in six at the low crossover, and in three less in four at the high one (positive is hysteresis), make thresholds read -57 and -26 mV at VSTORE 1.6 V, +18 and +30 mV at 2.0 V, and +88 and +85 mV at 2.4 V (results/thresholds.csv, 2026-12-23; the first sweep gave -54/-25, +20/+31 and +87/+87 mV). At 2.4 V the jumps exceed the 71 mV spacing and make thresholds fails; the code can skip from six to three stages there, and at 1.6 V it can cycle between six and four. function_corners misses at both ends. Not fixed in the first cut: the correction would have to fall by about 145 mV from 1.6 to 2.4 V.
- **The whole-circuit run stayed in six stages at the mid level.** function_tt read 3 windows: 6, 6, 3, 6 (signoff sim system at tt, 2026-12-23, before the two fixes here). The mid level was the middle of the two crossovers in dB, -12.10 dBm at 2.0 V, while the positive low jump (+20 mV) let six stages leave only about 0.3 dB above the low crossover, so the level sat at the bottom edge of the band that four stages can be reached in. And with the 0.5 pF hold, VMON in six stages at 500 nA settled with about 1.2 us, so at the end of the 3 us window it read 1.164 V against LO at 1.174 V, still rising. Settled, it reads 1.1745 V there (scratch run, 0.1 pF hold). The hold went to 0.1 pF, which settles in about 0.5 us at 500 nA (and about 20 us rather than 96 us at 5 nA), and make thresholds now places the mid level in the middle of the band where four stages are both best and reached from six (tools/crossover.py, mid_level_dbm). function_tt then read 4 windows, 6, 4, 3, 6 (signoff sim system at tt, 2026-12-23, with the comparator's hysteresis then steered to VSS).
- **Hold node too slow to simulate.** At 5 nA VMON settles with tens of microseconds. The 5 nA levels are taken from the 500 nA ones plus two decade steps of bleed (weak-inversion law), measured in the same sweeps.

## Comparator and bias

- **5 nA thresholds above the comparator's input range.** make thresholds puts the 5 nA pair at 1.82 and 1.90 V for VSTORE 2.0 V, while the comparator tripped only up to about VSTORE - 0.2 V, and 19 of 30 trip samples never tripped on the high threshold. The followers now drop a large Vgs (W/L 80 to 5 at the same area) and the common-gate pair a small one (W/L 3 to 24), so the common-gate node stays below VSTORE up to INP = VSTORE. In a DC sweep at tt (scratch deck, comparator with thr_mux, bias and the FSM's input cell) the trip error was -1.25 to -5.25 mV for thresholds from 0.9 V to VSTORE - 0.25 V, and +11 to +23 mV with the threshold 50 mV above VSTORE.

- **The wider common-gate pair slept too deep.** With the 96 um2 pair, power-down left CG floating, and junction leakage took it to 0.46 V. After PD fell, a quarter unit of bias took over 150 us to charge the pair's gates, and the rising CG coupled CM 0.24 V above VSTORE, which shut the mirror, so the wake bench never saw CS rise, and the power bench's operating point with PD high did not converge (signoff sim wake and power at tt). A smaller pair (W/L 24 at 6 um2) woke in 37 us but tripped 10 to 25 mV off at the ends of the range. A small pMOS now holds CG at VSTORE in power-down, so the gates start charged and CG only falls to its level: wake reads 23.3 us at tt, 24.7 us at slow_cold and 17.9 us at fast_hot (signoff sim wake at each corner, 2026-12-23).
- **Trip runs stopped at the comparator's flip, and then CS chattered.** 7 of 30 trip samples at tt stopped with a time step too small as the comparator flipped, naming the bench's compliance diode or the IBIAS node. Dropping the diode's 1 kOhm series resistance (an internal node with a 5 ps time constant, 5 uV at 5 nA) left 4 of 30 stopping; a behavioural source, 100 fF at the source, rshunt, itl4=100 or a 2 us step limit each cured some samples and not others. The comparator's nodes hold about a femtocoulomb and its branches carry about a nanoampere, below ngspice's default charge and current tolerances (10 fC, 1 pA), so their truncation error went unchecked. With chgtol=1e-16 and abstol=1e-15 in the trip deck the runs went through and showed a real fault: CS rose twice within 20 us in 6 of 30 samples. The hysteresis current had been switched into Y from a YF that rested at VSTORE (first cut) or at VSS (steered to ground), and joining YF to Y at the flip kicked Y by tenths of a volt. The eighth is now steered into a diode like xpulldown while CS is low, so YF rests near the level at which Y trips; all 30 samples then ran with one rise each (signoff sim trip at tt, 2026-12-23: 3 sigma 15.2 and 15.4 mV). The series resistance stays out of `benches/board.inc`.
- **Sink mismatch dominated the trip error** (sigma 8.4 mV with 8 um2 sinks), because a sink's error moves both the follower and the common-gate device. Each sink became a series-parallel set of four bias units (sigma 4.5 mV).
- **Copies of equal W/L were not equal.** hv nMOS in weak inversion moved by about 30 % with L at equal W/L. Every copy of NB is now built from the exact master unit (2/4 um).
- **Power-down leak through a follower.** A high VMON drove current through a follower and the common-gate device while the sinks were off. The follower supply is cut in power-down.
- **Input range too narrow for the 500 nA thresholds.** The nMOS follower into pMOS common-gate topology worked from about 0.95 V at 5 nA and 1.4 V at 500 nA, while the 500 nA thresholds lie near 1.2 V. The followers now fold into an nMOS common-gate pair with pMOS loads, and the currents are compared at a mirror node, which works from 0.75 V to VSTORE - 0.25 V at both biases.
- **Slow comparator edges cost crowbar in the FSM.** With VMON creeping through a threshold, the starved output stage left CS near mid-rail for about a microsecond, and the FSM's input cell drew a few pJ each time. Active power read 132 nW. A long-channel inverter now shapes the edge, a keeper finishes the starved rise, and an eighth of the right branch current is fed back to the comparison node once CS is high. Active power read 93 nW then, and 92.39 nW with the present comparator (signoff sim power at tt, 2026-12-23).

## Logic and its simulation

- **Flops flip with the default trtol.** With the kit's PSP models, a latch at its switching threshold could settle on the wrong state in one long step, without a warning. Decks with transistor flops set trtol=1.
- **Timestep too small at clock edges.** The power bench with the transistor FSM stopped at the first clock edges whatever the step or tolerance, until integration was held to first order (maxord=1).
- **Icarus cannot compile the kit's Verilog models** (edge-sensitive paths with ifnone). The d_cosim netlist is written by Yosys from the cells' Liberty functions, with the clock gate's function written by hand because Yosys does not read its statetable.
- **Two rising edges per clock in d_cosim.** An adc_bridge with in_low below in_high passes a clock edge as 0, x, 1, and Icarus counts both 0 to x and x to 1 as rising edges, so the FSM stepped twice. The bridge now has no unknown band.
- **d_cosim lowers trtol for the whole circuit.** With any A device ngspice sets trtol to 1, which doubled the steps of the whole-circuit run (0.3 us of it: 18,176 accepted steps and 52 s against 9,065 and 24 s). The first CI run stopped the system bench at its 30-minute limit. The system and hold decks set xtrtol=7, the default that the PCE benches run with; the digital side has no truncation error.
- **Whole-circuit run too long with transistor logic.** The 21 FSM cells made a step 4.6 times dearer (5.6 against 1.2 ms), about 56 CPU minutes for 12 us. The state logic runs in d_cosim, with kit buffers on the pins that meet analog blocks.

## Benches

- **A lead at the bottom of the sweep read as a crossover.** At VSTORE 2.4 V four stages led six by 0.07 points at -18 dBm, where neither harvests 0.5 %, and make thresholds stopped there. A crossover is now the power above which the challenger leads to the top of the sweep.
- **The pce bench lacked the kit's OR gate.** Its decks took the leaf cells from signoff's netlist, which holds only the listed cells, and the first CI run failed with an unknown subcircuit sg13g2_or2_1. The decks include the kit's cell library.

- **.ic on a port node is ignored.** A preset named through the subcircuit that only passes a net on (xdut.xcore.xchain.t3) is not a node; the taps are named at rect_core's level.
- **Batch ngspice simulated twice.** A deck with a .tran line, netlist .meas lines and run in its control section was simulated a second time after the control section, with slightly different figures. Such decks end their control section with quit.
- **Parameters inside .control.** Braces are not evaluated in .control, so windows that depend on parameters are netlist .meas lines.
- **The whole-circuit run at slow_cold and VSTORE 1.6 V stops at its operating point (open).** Gmin and source stepping fail, ngspice's transient fallback leaves the operating point unconverged (IBIAS at 2.0 V above a 1.6 V VSTORE, chain nodes near 0 V despite their presets), and d_cosim then reports too many analog and event alternations at CS, so function_corners has no value there (CI run of 2026-12-23; the same with the compliance diode's series resistance restored, run by hand). The first CI run timed out on the same case. Not fixed yet; the row is pending for its misses at 1.6 and 2.4 V anyway.

## Corners and the drawn core

- **Operating points failed at slow_cold.** Every deck with the Dickson chain failed its operating point at slow_cold (gmin and source stepping failed), and ngspice's transient fallback then dropped the presets: in a four-stage run at VSTORE 1.6 V, N1 started at 5 mV against a 0.4 V preset and VMAX at 1.258 V against 1.6 V. We bisected it to the chain itself: two plain stages with RF off fail at ss, at 27 C and at 0 C, and one stage converges; the log shows NaN node voltages. The kit's MOS models are OSDI devices, which get no gmin, so the off diodes leave the chain's nodes with no DC path. .ic, .nodeset, more iterations, a larger gmin and KLU did not help. A 100 GOhm shunt at every node (.option rshunt=1e11, 10 pA per volt) made every setting converge at every corner (18 operating points, three settings at VSTORE 1.6 and 2.4 V); 1 TOhm was not enough. The harvesting and whole-circuit decks set it; the power, trip and wake decks, which converge without it, do not, because the shunts would add tens of pA per node to the measured draw.
- **VMAX started below its preset.** The slow_cold case of VMAX sagging in four stages (design review D6) came from that failed operating point: VMAX was 1.258 V at t = 0 against its 1.6 V preset, and with T6 within a threshold of VSTORE neither pair device conducts, so it stayed there. Started properly, VMAX tracks T6 from above, but it would still stay low after any event that pulls it down while T6 sits in the pair's dead band. max_select gained an always-on weak pMOS from VSTORE to VMAX for that band, and the clamp bench now prints VMAX's shortfall in every setting (vmax_hold).
- **The always-on VMAX keeper conducted both ways.** Its gate sat at VSS, so with VMAX above VSTORE the VMAX side became its source with about 2.5 V of gate drive, and it drained VMAX towards VSTORE through a 0.3/10 um channel. vmax_startup, with T6 0.5 V above VSTORE through 100 kOhm, read 141.9 mV at tt and 391.1 mV at slow_cold (CI run of bdd7e46, 2026-12-23). A keeper that conducts only while VMAX is below VSTORE needs a threshold drop or a comparator of its own, so it was taken out of the schematic and the layout. Without it vmax_startup read 1.73 mV at slow_cold, and vmax_hold 0 mV with clamp_0dbm 3.109 V in four stages at 0 dBm, VSTORE 2.4 V, slow_cold (signoff sim startup and clamp --corner slow_cold on a copy of the tree, 2026-12-23). The dead band stays: VMAX is held there only by its 1 pF and by its loads' leakage, which the clamp bench measures in every setting.
- **The split and ground switches conducted together.** With one gate line, E3H, the split's pMOS and the ground nMOS both conducted on its slow edge and joined VSTORE to VSS, and B3 was pulled to 0 V under a charged stage 4 (design review D3). The FSM now passes for one clock through a state with both open, and the ground switch has its own level shifter (EG). Reset and PD clear the FSM's flops at once, so in S3 both lines would still fall together; split_drive lets the split close only once EGH has fallen below an hv nMOS threshold.
- **Magic extracts every finger.** The drawn core came back with 291 MOS devices against 25 in the schematic, and a run of the core alone took 90 s against 13 s with the fingers joined (same deck, tt). tools/merge_fingers.py joins the fingers of each device into one multi-finger device, as the kit models its PCells, and keeps all of Magic's capacitance; the sign-off configurations simulate that netlist. The two netlists tune alike: swept against the L-match's shunt capacitor, the core alone peaks at 29.0 % (Magic's netlist, 0.23 pF) and 29.5 % (joined, 0.26 pF) at -10 dBm in three stages, so joining the fingers moves the RF node by about 20 fF.
- **The drawn core detuned the match.** With the wire-load estimates replaced by the extraction, the core alone gave 14.7 % at -10 dBm behind the old 0.17 pF shunt, and the macro 19.8 % in three stages. Swept from 0.14 to 0.32 pF (scratch runs, tt), the macro peaks at 0.23 pF in three stages at -10 dBm (29.5 %), in six at -14 dBm (14.2 %) and in four at -12 dBm (22.0 %), and falls by 4 to 5 points 30 fF either side. The match then became 72 nH and 0.23 pF, and finally 67 nH and 0.24 pF, which moves the six-to-four crossover at VSTORE 1.6 V from -14.2 dBm (below the whole-circuit run's -14 dBm window) to about -13 dBm at a cost of about 2 points at -10 dBm in three stages (scratch runs at tt, 2026-12-23, with the extraction's inner nodes then unset, see below; benches/board.inc).
- **Long monitor diodes track the chain poorly.** At 0.13 um one monitor diode leaks 6.9 nA at ff and 70 C, against a six-stage bleed of 0.7 nA at 5 nA in the first cut (design review D2). Longer diodes leak less (0.58 nA at 0.5 um, 0.80 nA at 0.35 um), but their threshold moves less over the corners than the chain's 0.13 um diodes do, so VMON follows the corner. At VSTORE 1.6 V and 500 nA, LO read 6 mV higher at slow_cold than at tt with 0.13 um diodes, 146 mV with 0.35 um, 166 mV with 0.5 um and 218 mV with 1 um (scratch runs at the typical crossovers). We took 0.35 um with two bias copies of bleed (10 nA at 5 nA), the shortest length whose leakage stays under a tenth of the smallest bleed.
- **Equal bleeds leave a positive low jump once N1 lifts six stages.** With the monitor's ground on N1 in six stages and the same bleed in six and four, the low jump read +16, +21 and +23 mV at VSTORE 1.6, 2.0 and 2.4 V (tt, 500 nA, 0.35 um diodes, scratch runs), so the six-stage bleed needs no step of its own. The high jump keeps its VSTORE term (+66 and +179 mV at 1.6 and 2.4 V with half a copy more in three stages); HI is read in three stages, which takes it as hysteresis on rising power.
- **The rect bench could not see inside the drawn core.** Its ammeters sat between the T3 switch or the clamp and VSTORE, inside rect_core, which is now an extracted netlist. The bench and its two printed rows were removed; R1 stays covered by tracking_gain_m6dbm and the recorded run in results/r1_tapped_three_stage.txt.
- **The project's own decks lost their presets on the extracted core.** tools/analog.py named the chain's inner nodes through the hierarchy (xdut.xcore.xchain.n2), which the flat extraction calls xdut.xcore.xchain_n2; ngspice ignored the ten presets with a warning, and the runs started those nodes from the operating point (N2 at 0.48 V against a 0.8 V preset in a six-stage run at VSTORE 1.6 V). signoff renames the nodes of the decks that it runs, so only the command bench (pce) and the tools' decks (make thresholds, make monitor5n, and the match tuning runs of 2026-12-23, whose figures above are therefore from runs with those nodes unset) were hit. The presets now take the extraction's names when rect_core is flat, and a run whose log shows a lost preset fails (tests/test_analog.py).
- **Decks stopped at presets that reach the extracted core through harvester_analog.** signoff renames the presets of a deck that instantiates rect_core itself (core, clamp), but not those that name it through harvester_analog (xdut.xcore.xchain.n2), and ngspice stopped the sens, vmon, wake_blank, system and hold runs with '.ic syntax error' after warning of a non-existent node (signoff sim sens and vmon --corner tt, 2026-12-23, and system at every corner, 2026-12-24). Those decks now name the extraction's nets (xchain_n2); a --schematic run of them would need the hierarchical names back.
- **make thresholds cost two hours on the extracted core.** A sweep point costs about three CPU minutes with the extracted core, so 207 points and the 36 VMON runs would have taken about 170 minutes on six cores. The sweep now spans -17 to -6 dBm, 3 dB or more around the crossovers, and make monitor5n takes its 27 C levels from make thresholds' own 5 nA runs and runs 0 and 70 C at the two ends of the VSTORE range.
- **lv diodes on the RF line see twice its amplitude (open).** The stress bench at tt, 0 dBm, VSTORE 2.4 V read 1.82 V across the monitor's first diode in four stages and 1.80 V in three, against 1.5 V, and 1.77 V across the idle pair's stage 6 during the sequence 6, 4, 3, 4, 6. The main chain pins the RF amplitude near VSTORE/2N plus a diode drop, and each diode coupled to the line through its pump sees the peak-to-peak swing. An hv nMOS limiter at RF (attempt 2, 1dd57cd) took 0.1 V off, and a capacitive divider on the monitor's pumped nodes with it (attempt 3, ee2a9bf) brought the worst figure to 1.57 V, now on the idle pair (results/stress_attempts.md). Neither meets 1.5 V, and both change VMON and the input that make thresholds and the decision rows were run on, so the product keeps attempt 1's circuit and stress_lv_vds and stress_lv_vgs stay pending. Next: hv diodes in the monitor and the idle pair, or a limiter that clamps below 0.75 V, with make thresholds run again.
- **The pce command outran its 20 minutes.** Where the two starts end in different settings (four stages from S6 and three from S3 at -10 dBm, tt and fast_hot, VSTORE 2.0 V), the command runs four decisions and then the three settings one after another, and on the extracted core it had not finished after 20 minutes (signoff sim pce, 2026-12-24, on a loaded machine). The bench's limit is now 45 minutes, as are the system and hold benches'.
- **The core row misses at two crossings (open).** The core alone at -10 dBm in three stages gave 11.06 % at ss, 0 C with VSTORE 2.4 V and 12.85 % at ss with bcs passives and VSTORE 2.0 V, against 15 % (make crossings, 2026-12-24; results/crossings.md); it gives 15.45 % at slow_cold, VSTORE 2.0 V. Not analysed yet: the three-stage step at 2.4 V is 0.8 V per stage, and bcs passives move the core's capacitance against the fixed board match. Listed in signoff/pending.
- **function_corners misses at VSTORE 1.6 V at slow_cold and fast_hot (open).** On the extracted core with the thresholds of 2026-12-24, the whole-circuit run read 6, 4, 3, 6 at tt at both ends of the range and at slow_cold and fast_hot at 2.4 V, but 3, 6, 3, 6 at slow_cold and 6, 6, 3, 6 at fast_hot with VSTORE 1.6 V (results/function_corners.md). The thresholds are typical VMON levels, and VMON at equal power follows the corner (1.177, 1.105 and 1.060 V at slow_cold, tt and fast_hot in six stages at -10 dBm, VSTORE 2.0 V, 500 nA), because the 0.35 um monitor diodes move less than the chain's 0.13 um diodes; the 98 mV four-stage band at 1.6 V is too narrow to absorb it. Attempt 3 redrew the monitor's diodes and screened VMON at the 1.6 V crossovers at each corner (results/function_corners_attempts.md). No geometry tracks at both corners: 0.13 um diodes bring slow_cold to +14 mV of tt but put fast_hot at +80 mV, 0.35 um diodes do the reverse (+152 and -14 mV), and the row tolerates about 14 mV, because the two typical crossovers lie only 0.30 dB apart at 1.6 V and VMON moves 92 mV/dB there. The product keeps the 0.35 um diodes. These attempts ran with the bias input starved at VSTORE 1.6 V and VMAX unheld in four stages (signoff/pending: g1_bias_input_headroom, g2_vmax_four_stages), so they do not show the row out of reach, and the corner shifts above include the starved bleed; the row stays pending until it is run again on a repaired bias input. A threshold pair that follows the corner (a replica stage setting LO and HI) would change the pins, since the bench supplies the thresholds.
- **The planted mux fault gave no figure instead of a failing one.** With the thresholds of 2026-12-24 the spacing at VSTORE 2.0 V, 5 nA is 183 mV, while the trip bench's low ramp ended 60 mV above LO, so a comparator that compared with HI never tripped and every sample ended in an error, which signoff does not count as the row failing (CI run of e7d9704, 2026-12-24). The low ramp now runs on to 250 mV above LO and the high ramp starts below LO: with 2 samples at tt the nominal rows read -15.8 and -15.1 mV and the planted fault 202 and -206 mV (signoff sim trip on the tree and on a patched copy, 2026-12-24). In the same run the CPU table failed on the flow bench, which runs no ngspice; a bench with no deck is now listed as such.
- **Runs stopped on the bias source's diode.** The IBIAS node carries 5 nA into little capacitance, and ngspice stopped on the board's compliance diode there in three ways: one trip sample of 30 at fast_hot as the comparator flipped on the high threshold (make mismatch, 2026-12-24, with the monitor's old 25 MOhm), one sample of the planted mux fault at tt and the power bench's operating point at tt (CI run of 6eef7b4, with 20 fF on the diode and the new 18 MOhm). Each depended on small changes elsewhere: the fast_hot sample ran with 20 fF on the diode or with 18 MOhm, and the fault's sample ran with 5 fF or with 25 MOhm, so the board model keeps its 5 fF and the benches take the monitor's present 18 MOhm, with which every one of those runs went through (single runs of the failing decks, 2026-12-24). A 100 GOhm shunt on every node also ran the trip sample but moved its errors by 1.7 mV, and is not used. The power bench's operating point now converges by gmin stepping with node sets on the chain at equal steps, and its steps are held to 20 ns: with 100 ns it stopped on the same diode at the six-to-four switching edge at 137 us, with the old VMON ramp and with a shorter one alike (single runs, 2026-12-24). The run costs about 520 s instead of 330 s. In CI of b98cbe0, with the diode back at 5 fF, the wake run at tt stopped on the same diode at 43 us (open, signoff/pending): the board's bias source needs a model that converges in every bench, not a value tuned per failure.
- **The board's bias source is now a bounded law.** The compliance diode's exponential was the trouble in every stop above, whatever its capacitance, so `benches/board.inc` now models the MCU's source as a pMOS mirror output in weak inversion: 5 nA times tanh of the headroom to VSTORE over two thermal voltages, which gives all of the current with 0.6 V of headroom (IBIAS sat at 0.36 to 0.47 V against a 2.0 V VSTORE in the trip and power runs at 5 nA) and rests IBIAS at VSTORE in power-down instead of 0.2 V above it. The trip errors did not move (tt 3 sigma -15.15 and 15.45 mV, slow_cold 15.58 and 16.12 mV, as recorded), and the wake runs went through at every corner (signoff sim wake, 2026-12-24: 24.62, 26.53 and 20.04 us at tt, slow_cold and fast_hot); they read 5.6 to 6.3 us longer than with the diode (18.99, 20.57 and 13.73 us), since IBIAS no longer starts 0.2 V above VSTORE with charge to hand to NB. The planted bias fault reads 130.3, 141.4 and 84.5 us there. With 5 fF of pin capacitance kept on the source one trip sample of 90 (fast_hot, sample 29) still stopped at the comparator's flip, and without it all 90 ran (single runs of the signoff decks, 2026-12-24), so the source carries no capacitance of its own: that choice was found by trying, not derived. The power bench then stopped at the reset edge at 5 us with ngspice's default tolerances; abstol 1e-14 and vntol 1e-7 let it through (below).
- **The power bench's figures follow its operating point.** With no RF the chain's nodes are held only by leakage and the comparator has two stable states, and the same deck with the diode and with the bounded source started from operating points 0.1 to 0.5 V apart on the chain and with the comparator's inner nodes in different states (single runs, 2026-12-24). CS then rose 5 us later, the code missed a clock and never reached three stages, and power-down draw read 9.70 against 8.44 nW. With the tolerances now in the deck the run walks 6, 4, 3, 4, 6 again and reads 89.50 nW active and 9.61 nW in power-down (single run, 2026-12-24). Both figures are within their limits, but the power-down figure lies within 0.4 nW of its 10 nW and depends on where the operating point lands; a settled power-down state (the chain at its leakage equilibrium) is not simulated.
- **The power bench's operating point falls back to ngspice's transient op (open).** With the bounded bias source gmin and source stepping fail in the power deck and ngspice finds the operating point by its transient fallback (CI of b84ee13; signoff notes it). The old source (an ideal 5 nA with the compliance diode) converged by gmin stepping; an ideal 5 nA alone also fell back, and a junction diode beside the bounded source did not help, nor did node sets or .ic on IBIAS and NB, .ic on the chain, gminsteps=100 or vsat at 0.2 V (single runs to 1 us of the power deck before its present tolerances were added, 2026-12-24; with them it falls back as well). Not resolved; listed in `signoff/pending` (power_op_fallback).
- **The monitor's recorded output resistance was the first cut's.** The wake, trip and power benches drive VMON through the monitor's output resistance and, in the wake bench, at its settled level, both taken from results/monitor_m6dbm.txt, which was recorded on the first-cut monitor with a 0.71 nA six-stage bleed (198 MOhm). The monitor now bleeds two bias copies (10 nA at 5 nA), so tools/monitor_record.py takes the bleeds from the present monitor and the extracted core, and the benches take its new record.

## Model

- **One stage law for every setting missed by 4.5 points.** The first law took each stage's step as twice the RF amplitude at the pin less two turn-on drops, and the chain's RF power as 2N times the amplitude times the output current. Fitted offline to the tt block runs at -12 and -8 dBm in four and three stages (from the first model bench run, 2026-12-24, which then stopped at an unsettled monitor run), it read 4.5 points low in three stages at -8 dBm and 20 mV low in amplitude, and a turn-on, pump resistance and shunt loss of its own for each setting did no better. The measured PCE needs less RF power per unit of output current than that law allows. A pump coupling (kpump, the share of the amplitude that reaches a pumped node) closes the gap: With kpump near 0.85 the four points fit within 0.6 point of PCE and 2 mV of amplitude (the same offline fit), with one turn-on and one pump resistance for all settings.
- **VMON read 30 to 55 mV high at 500 nA.** The monitor alone is driven by a pure sine, while the RF pin carries a third harmonic of the chain's peak currents (9 to 29 mV from -12 to -8 dBm in four stages) that flattens the peak which the monitor rectifies. With the monitor on the fundamental, the model's VMON at -10 dBm read 33, 34 and 55 mV above the transistors' in six, four and three stages, and four stages read above HI, so the model chose three stages (27.3 % against the transistors' 25.0 % in four). The model now takes the third harmonic as the chain's RF current (times kthird, fitted to the measured harmonic) across the shunt capacitance, and the monitor rectifies the flattened peak. The model's VMON then reads 45 and 26 mV below the transistors' in six and four stages and 7 mV above in three, and the model keeps four stages.
- **5 nA is not simulated for the fit.** At 5 nA the monitor's hold node still moved 14 mV/us after 4 us. The monitor is fitted at 50 and 500 nA, which settle within 3 us, and its weak-inversion law carries VMON down to the product's bias.
- **fast_hot missed by 5.1 points with N1 at VSTORE/6.** The model bench at fast_hot (signoff sim model --corner fast_hot, 2026-12-24) read -5.103 points: the model's VMON in six stages at 500 nA was 1.0045 V against LO at 1.0219 V, so it held six stages (26.02 %), while the transistors read 1.0602 V there and held four (31.13 %). tt and slow_cold had passed with the same model (-0.40 and -0.35 points). A rerun of the S6 decision deck that also saved N1 read 0.373 V at fast_hot and 0.375 V at tt, where the model had 0.333 V: the first stage, whose input is VSS, steps about 40 mV higher than the others. The fit runs now save N1, and kfirst, N1 over VSTORE in the six-stage run at -12 dBm, replaces the fixed sixth. Refitted offline on the same fast_hot block runs, with N1 from that rerun, the model held four stages (30.59 %, -0.53 points). The six-stage amplitude also reads 6 to 8 mV low at -10 dBm (0.612 V against 0.618 V at fast_hot), which costs about 25 mV of VMON and is not corrected.
