# Design notes

Failures met while building the first cut at tt, each with its cause and the fix. Figures are from schematic runs at tt, VSTORE 2.0 V, unless a note says otherwise.

## Rectifier core

- **Clamp too weak.** With 40 um diodes whose wells sat on their sources, T6 reached 3.50 V (VSTORE 2.0 V) and 3.95 V (2.4 V) at 0 dBm in four stages. The wells were moved to the gate and drain node, which carries 17 times the current at 1.3 V, and the devices were widened.
- **The clamp ate the four-stage setting.** Once the clamp held T6, the idle pair (stages 5 and 6) pumped about 19 uA through it at -10 dBm, four times the output current, and four stages reached only 9.9 % PCE. No four-stage crossover existed. A transmission gate between T4 and the input of stage 5 now opens in four stages, so the idle pair floats and the clamp carries only leakage. Four-stage PCE rose to 27 % at -10 dBm and T6 stays at 2.8 V at 0 dBm.
- **Floating idle pair settles slowly.** With the pair released, its input node drifts for microseconds after a preset and its charge leaves through the clamp. PCE runs of four stages therefore print their drift, and presets put that node a step below T4.
- **L-match sharper than the settings.** A 25 fF change at the RF node moved three-stage PCE at -10 dBm from 32 % to 27 %. Each setting matches best where its input resistance meets the match, and the pinned amplitudes of 6, 4 and 3 stages put those powers only 1 to 2 dB apart, so the crossovers sit about 1.1 dB apart whatever the tuning. The match was retuned (72 nH, 0.17 pF) so that the crossovers lie near -12.6 and -11.5 dBm, above the -14 dBm window of the whole-circuit run.

## Monitor

- **VMON too low at 500 nA.** With 1 um diodes and 40 fF pumps VMON was 0.43 V at -14 dBm. Diodes of 4 um and pumps of 150 fF give about 1.15 V at the low crossover. Wider diodes lower VMON again (48 um: 0.05 V), because their reverse leakage grows faster than their forward conduction.
- **Switched coupling caps detuned the match.** A first correction of the stage-count jump switched caps from the pumped nodes to ground. It worked on VMON but added about 30 fF at the RF node in four and three stages, which cut four-stage PCE at -12.5 dBm from 19.5 % to 14.6 %. The correction now switches the bleed instead, which leaves the RF node alone.
- **Hold node too slow to simulate.** At 5 nA VMON settles with tens of microseconds. The 5 nA levels are taken from the 500 nA ones plus two decade steps of bleed (weak-inversion law), measured in the same sweeps.

## Comparator and bias

- **Sink mismatch dominated the trip error** (sigma 8.4 mV with 8 um2 sinks), because a sink's error moves both the follower and the common-gate device. Each sink became a series-parallel set of four bias units (sigma 4.5 mV).
- **Copies of equal W/L were not equal.** hv nMOS in weak inversion moved by about 30 % with L at equal W/L. Every copy of NB is now built from the exact master unit (2/4 um).
- **Power-down leak through a follower.** A high VMON drove current through a follower and the common-gate device while the sinks were off. The follower supply is cut in power-down.
- **Input range too narrow for the 500 nA thresholds.** The nMOS follower into pMOS common-gate topology works from about 0.95 V at 5 nA and 1.4 V at 500 nA, while the 500 nA thresholds lie near 1.2 V.

## Logic and its simulation

- **Flops flip with the default trtol.** With the kit's PSP models, a latch at its switching threshold could settle on the wrong state in one long step, without a warning. Decks with transistor flops set trtol=1.
- **Timestep too small at clock edges.** The power bench with the transistor FSM stopped at the first clock edges whatever the step or tolerance, until integration was held to first order (maxord=1).
- **Icarus cannot compile the kit's Verilog models** (edge-sensitive paths with ifnone). The d_cosim netlist is written by Yosys from the cells' Liberty functions, with the clock gate's function written by hand because Yosys does not read its statetable.
- **Two rising edges per clock in d_cosim.** An adc_bridge with in_low below in_high passes a clock edge as 0, x, 1, and Icarus counts both 0 to x and x to 1 as rising edges, so the FSM stepped twice. The bridge now has no unknown band.
- **Whole-circuit run too long with transistor logic.** The 21 FSM cells made a step 4.6 times dearer (5.6 against 1.2 ms), about 56 CPU minutes for 12 us. The state logic runs in d_cosim, with kit buffers on the pins that meet analog blocks.

## Benches

- **.ic on a port node is ignored.** A preset named through the subcircuit that only passes a net on (xdut.xcore.xchain.t3) is not a node; the taps are named at rect_core's level.
- **Parameters inside .control.** Braces are not evaluated in .control, so windows that depend on parameters are netlist .meas lines.
