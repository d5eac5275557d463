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
     - hold; the logic bench's late-comparator case is not built yet (pending)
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
