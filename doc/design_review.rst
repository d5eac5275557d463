Design review
=============

The plan was reviewed twice by reading it against the specification, before and after the first
benches. Each finding below names the case that fails, how severe it is, what was done, and the
test or recorded run that covers it. A finding whose test is not built yet is listed in
``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Three stages by the T3 tap alone at -6 dBm: stages 4 to 6 pump from VSTORE into the
       clamp, so every idle stage burns RF power and three stages never beat four.
     - high
     - Three stages are the two halves of the chain in parallel: a split switch opens the chain
       at T3, stage 4's input is grounded, T3 and T6 both feed VSTORE.
     - tracking_gain_m6dbm (pce bench); stretch rows rect_t3_current and rect_clamp_current;
       recorded run results/r1_tapped_three_stage.txt
   * - R2
     - A diode's n-well on its source (anode) is forward-biased by the stage step in every
       blocking half-cycle, worst in three stages at 2.4 V and 70 C.
     - high
     - Every diode's well sits on its gate and drain node.
     - recorded run results/r2_well_tie.txt (three stages, -6 dBm, VSTORE 2.4 V, fast_hot)
   * - R3
     - VMON at equal power is higher with fewer stages, so one threshold used from two settings
       gives several dB of hysteresis and the code can skip from six to three.
     - high
     - Thresholds are VMON in four stages at each crossover, and the bleed is switched with the
       setting so that six and three stages read alike at their crossovers (second review, C2).
       make thresholds fails if a remaining jump is not below the threshold spacing, and places
       the whole-circuit bench's mid level in the middle of the band where four stages are both
       best and reached from six (at the middle of the crossovers the level sat at the bottom
       edge of that band, and function_tt read 3 windows).
     - make thresholds (jump check); function_tt; hold
   * - R4
     - A 500 nA bias lowers VMON by about 0.6 V, so the 5 nA pair keeps the whole-circuit run
       in six stages.
     - high
     - make thresholds writes a 500 nA pair and the mid level for the whole-circuit run, and
       the 5 nA pair for the product, from the same sweeps.
     - function_tt; function_corners
   * - R5
     - In six stages both max-select devices are off, VMAX sags below VSTORE and the off taps
       leak back into the chain.
     - medium
     - A pMOS from VSTORE to VMAX, gated by E6HB, holds VMAX whenever T6 is tied to VSTORE.
     - vmax_startup (T6 equal to VSTORE); sensitivity rows at every corner
   * - R6
     - Between the thresholds a sample taken half a period after THSEL changed is stale, and the
       code cycles at constant power.
     - medium
     - The first sample after any change of THSEL or setting is ignored.
     - hold; the logic bench's late_comparator cases (25 and 40 us comparator delay)
   * - R7
     - The pce bench reads the comparator while the 5 nA hold node is still 150 mV low.
     - medium
     - The decision is taken at 500 nA with its own pair, where VMON settles within the run,
       and the bench prints VMON's drift at the decision. In the runs of 2026-12-23 VMON was
       still rising by 21 to 58 mV/us at the decisions, in each case away from a threshold that
       it had already passed (every printed CS agrees with a still higher VMON), so the decisions
       stand; the monitor's hold is now 0.1 pF, which settles in about 0.5 us at 500 nA.
     - pce.vmon_drift
   * - R8
     - With the clock running through power-down, five flops leak and clock away the whole
       10 nW budget.
     - high
     - PD gates the clock through sg13g2_lgcp_1 and holds every flop in reset.
     - pd_power
   * - R9
     - Seven whole-circuit runs at about 16 minutes each push CI far past 30 minutes.
     - medium
     - The FSM's state logic runs in d_cosim in the whole-circuit runs (a transistor FSM made each
       step 4.6 times dearer), the whole-circuit decks keep trtol at 7 under d_cosim (xtrtol),
       faults aim at function_tt, and the system bench has minutes set. The power bench keeps the
       transistor FSM. A whole-circuit run still takes about 19 CPU minutes (CI run of 2026-12-23, README
       CPU table) against the 8 budgeted,
       so CI runs above its 30-minute aim (README, CPU).
     - .ci/run prints its wall time; the README's CPU table

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - VMON contains about VSTORE/2, so thresholds measured at 2.0 V read 0.2 V off at 1.6 and
       2.4 V, which cannot serve both ends of the VSTORE range.
     - high
     - make thresholds finds the crossovers at 1.6, 2.0 and 2.4 V and writes each threshold as a
       line in VSTORE, which the MCU (and every bench) applies for the present VSTORE.
     - make thresholds (results/thresholds.csv); function_corners at 1.6 and 2.4 V. The jumps
       that C2 corrects grow with VSTORE, and make thresholds fails at 2.4 V (still open, see C2).
   * - C2
     - Six stages read VMON lower, and three stages higher, than four at the same power by more
       than the threshold spacing, so S6 leaves late and S3 holds on falling power; the pce
       bench named no start state.
     - high
     - The monitor's bleed is switched with the setting (a seventh of a copy in six stages, one
       and a seventh in four, two and a half more in three), which leaves a small positive
       hysteresis at each crossover at VSTORE 2.0 V (+18 and +30 mV). The pce bench runs the
       decision from S6 and from S3 and reports the worse. Still open away from 2.0 V: the
       correction is fixed while the pinning it corrects changes with VSTORE, so the jumps read -57
       and -26 mV at 1.6 V and +88 and +85 mV at 2.4 V, beyond the 71 mV spacing (make thresholds
       fails there); function_corners is pending.
     - make thresholds (jump check); pce.stages_from_s6, pce.stages_from_s3; hold; function_tt
   * - C3
     - The clamp row ran at 2.0 V only, while at 2.4 V the idle pair of four stages can lift T6
       past 3.3 V.
     - high
     - A transmission gate opens between T4 and stage 5 in four stages, so the idle pair floats
       and the clamp carries only leakage. The clamp row runs at 2.0 and 2.4 V at every corner.
     - clamp_0dbm

Review of the first cut
-----------------------

The first cut (every block as transistors, function_tt met) was read against the specification
with its netlists, benches and recorded runs, and some of the findings were checked with short
schematic runs. The fixes below were then reviewed once more by reading (next table).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - The six-to-four jump grows as VSTORE/6 while the switched bleed removes a fixed step, so
       function_corners misses at VSTORE 1.6 V (cycling between six and four) and 2.4 V (a skip
       from six to three).
     - high
     - In six stages the monitor's lowest diode returns to the chain's node N1, and the bleed is
       equal in six and four stages, which leaves a low jump of +16 to +23 mV from 1.6 to 2.4 V
       (tt, 500 nA). The four-to-three jump keeps its VSTORE term, so HI is now VMON in three
       stages at the high crossover: decisions on falling power are exact, those on rising power
       come late by the jumps, and a skip would need the low jump to exceed the four-stage spacing
       plus the high jump. make thresholds checks that both jumps lie between 0 and HI - LO. On the
       extracted core (make thresholds, 2026-12-24) every jump passes at 500 nA (+8 to +177 mV) and
       at 5 nA except the low jump at VSTORE 1.6 V, 5 nA: -5.4 mV, about 0.06 dB of negative
       hysteresis (open, signoff/pending). function_corners is met at 2.4 V at every corner but
       misses at 1.6 V at slow_cold and fast_hot, where VMON follows the corner by more than the
       0.30 dB between the crossovers allows. Its attempts (results/function_corners_attempts.md)
       ran with the bias input starved at 1.6 V and do not count; it stays pending.
     - make thresholds (results/thresholds.csv); function_corners; hold
   * - D2
     - Monitor diode leakage (6.9 nA for one 0.13 um diode at ff and 70 C) against a 0.71 nA
       six-stage bleed at 5 nA; every decision bench runs at 500 nA.
     - high
     - The diodes are 0.35 um long (0.80 nA at ff and 70 C) and the smallest bleed is two bias
       copies, 10 nA at 5 nA. make thresholds simulates the 5 nA levels instead of extrapolating
       them, and make monitor5n runs the monitor with the chain at 5 nA at 0, 27 and 70 C. Its run
       of 2026-12-24 (results/monitor_5n.md) moves LO by -49 and +37 mV at 0 and 70 C against the
       27 C pair; every jump passes at VSTORE 2.4 V, and at 1.6 V the low jump is -13.4 mV at 0 C
       and -5.4 mV at 27 C (pending); the 0 and 70 C runs still moved 3 to 9 mV/us at the end of
       their 5 us, so those levels are not settled.
     - make thresholds; results/monitor_5n.md
   * - D3
     - Four to three stages at VSTORE 2.4 V: the ground switch pulls B3 to 0 V under a charged
       stage 4 (2.81 V across an lv diode), and with one gate line the split and ground switch
       conduct together and join VSTORE to VSS.
     - high
     - Separate split (ES) and ground (EG) lines. On the way into three stages the FSM holds one
       clock with both open, so B3 follows the upper half down; on the way out the ground opens
       and the split closes onto T3 at VSTORE for one clock before the taps swap. split_drive lets
       the split close only once EGH has fallen, which also covers reset and PD in S3.
     - stress rows (stress bench, case 64346)
   * - D4
     - Lightly loaded lv diodes at 0 dBm: the monitor's diodes see about twice the RF amplitude,
       and the released idle pair swings widely.
     - medium
     - Measured at every corner by the stress bench (0 dBm, VSTORE 2.4 V). The hv rows are met
       (at most 3.2874 V, slow_cold, during the sequence). The lv rows are missed at every corner:
       1.82 V at tt, 1.87 V at slow_cold, 1.78 V at fast_hot, on the monitor's first diode in four
       stages (signoff sim stress at each corner, 2026-12-23). Three attempts, an RF limiter and a
       monitor divider, brought tt to 1.57 V and are not kept (results/stress_attempts.md); the rows
       are pending.
     - stress rows (cases 6, 4, 3)
   * - D5
     - After PD the first decision sees an unbled VMON (0.71 nA into 0.1 pF).
     - medium
     - The bleed is now at least two copies in every setting (10 nA at 5 nA), and the FSM's
       blanking (BLANK_EDGES, two rising edges) is checked by a recorded run at 5 nA, slow_cold,
       1 dB below the low crossover. That run (74 us of the whole circuit, 6879 s) held six
       stages: CS rose at 37.7 us and fell at 50.6 us, and the first sample used, near 56.8 us,
       found VMON 65.6 mV below LO (2026-12-24). Run at slow_cold only.
     - results/wake_blank.txt; the logic bench's blanking cases check the count of
       blanked edges against a model of the wake-up, not the analog recovery
   * - D6
     - VMAX sags below VSTORE at slow_cold in four stages.
     - medium
     - The recorded case came from a failed operating point that dropped VMAX's preset
       (design_notes.md). An always-on weak pMOS from VSTORE to VMAX was tried for the pair's dead
       band and taken out again: it conducted both ways and failed vmax_startup. With operating
       points that converge the recorded case does not recur: vmax_hold reads at most 85.6, 89.5
       and 84.5 mV at tt, slow_cold and fast_hot, each in six stages at VSTORE 2.0 V, and 0 mV in
       four stages (signoff sim clamp at each corner, 2026-12-23).
     - vmax_hold (clamp bench, every setting and corner)
   * - D7
     - The whole-circuit run at slow_cold and VSTORE 1.6 V stops at its operating point.
     - medium
     - The chain's OSDI diodes get no gmin; the decks with the chain set rshunt=1e11, with which
       every setting converged at every corner. On the extracted core the decks that reach it
       through harvester_analog name its flat nets in their presets, since ngspice stopped on the
       hierarchical names. Every whole-circuit run printed a figure at every corner (signoff sim
       system, 2026-12-24: function_corners 4 windows at tt at 1.6 and 2.4 V and at slow_cold and
       fast_hot at 2.4 V; 2 and 3 windows at slow_cold and fast_hot at 1.6 V, pending; see
       results/function_corners.md). Since the board's bias source became a bounded law (b84ee13)
       the power bench reaches its operating point only by ngspice's transient fallback; that is
       open (signoff/pending, power_op_fallback).
     - function_corners prints a figure at every corner
   * - D8
     - A whole-circuit run costs about 19 CPU minutes against 8 planned, and CI runs near an hour.
     - medium
     - The drawn core is simulated with its fingers joined (a core step seven times cheaper than
       Magic's netlist), the state logic runs in d_cosim and the decks keep trtol at 7. Not met: on
       the extracted core a whole-circuit run costs about 29 CPU minutes (3.33 ms per step; signoff
       sim system, 2026-12-24), about half of CI's simulation time. The pce command runs its
       settings side by side and the core's sign-off runs beside the macro's, to shorten CI's
       longest poles.
     - .ci/run's wall time and CPU table

Review of the decision-path change
----------------------------------

The scheme above (D1, D3, D5 to D7) was given, with the specification, the plan and the first
cut's files, to a reviewer who had no part in it, who worked cases through it by reading only.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - E1
     - Whole bias copies leave no count that gives both hysteresis and a mid level for the
       whole-circuit bench: the band between six reaching LO and four reaching the old HI closes at
       2.0 and 2.4 V.
     - high
     - With the N1 ground the simulated low jump is positive with equal bleeds, and the mid level
       is placed in the band where four stages are reached from six and held, up to where VMON in
       four reaches HI. The counts were taken from simulated jumps, not from the arithmetic lift.
     - make thresholds (mid level); function_tt; function_corners
   * - E2
     - The 5 nA check repeated the 500 nA one, since both came from the same extrapolation, and
       the scheme had dropped the longer monitor diodes.
     - high
     - The 5 nA levels are simulated, and the diodes are 0.35 um long.
     - make thresholds; make monitor5n
   * - E3
     - Reset or PD in S3 clears the FSM's flops at once, so the split can close while the ground
       switch still conducts.
     - medium
     - split_drive: the split closes only once EGH is below an hv nMOS threshold.
     - stress bench, case 64346
   * - E4
     - B3 floats below ground in the state between four and three stages, and on the way out the
       T4 tap closes under a low stage 4.
     - medium
     - The way out now closes the split onto T3 for one clock before the taps swap (the first
       version put 3.6 V across stage 4's output diode). B3 still falls to about -0.86 V on the
       way in, recorded as b3_min_v by the stress bench.
     - stress bench, case 64346
   * - E5
     - The fixed-code decks drove no EG, so every S3 run would sit in the intermediate state.
     - low
     - tools/analog.py and every fixed-code deck drive EN6, EN4, EN3, ES, EG and THSEL.
     - pce bench; make thresholds
   * - E6
     - The high jump's VSTORE term costs PCE above the high crossover at 2.4 V (four stages held
       where three are better).
     - low
     - Accepted: four stages are held up to where VMON in four reaches HI. The datasheet gives the
       decision levels.
     - pce bench (stages printed)

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F1
     - The trip rows read the rising edge of CS; decisions against VTH_HI use the falling edge,
       lower by the hysteresis.
     - low
     - The datasheet and README name the edge.
     - No bench measures the falling edge.
