.subckt comparator INP INN CS NB PDH PDHB VSTORE VDD VSS

* INPUT FOLLOWERS
* Gates only, so neither VMON nor the threshold carries DC current. The 5 nA thresholds lie up to VSTORE
* and the 500 nA ones down to about 0.9 V: the followers drop a large Vgs and the common-gate pair a
* small one, and in a DC sweep at tt the trip error stays within 5.3 mV from 0.9 V to VSTORE - 0.25 V
* at both biases (11 to 23 mV with the threshold 50 mV above VSTORE). Each sink takes four times the common-gate current, so a follower's current, and its Vgs, moves
* little when xgateb takes more.
xfollowp VA INP VSTORE VSS sg13_hv_nmos w=10u l=2u ng=2     $ W/L 5: a large Vgs keeps CG below VSTORE up to INP = VSTORE, 20 um2 for matching
xfollown VB INN VSTORE VSS sg13_hv_nmos w=10u l=2u ng=2     $ as xfollowp
xsinka VA NB VSS VSS sg13_hv_nmos w=2u l=4u                 $ one NB unit, four times the common-gate current
xsinkb VB NB VSS VSS sg13_hv_nmos w=2u l=4u                 $ as xsinka

* COMMON-GATE PAIR
* The right branch current is mirrored to Y and compared there with a copy of the left branch current.
* INP above VSTORE still reads as above (wake bench: VMON 2.20 V against 1.83 V at VSTORE 2.0 V).
xgatea CG CG VA VSS sg13_hv_nmos w=48u l=2u ng=8           $ W/L 24, a small Vgs for headroom at the top of the range, L = 2 um against DIBL
xgateb CM CG VB VSS sg13_hv_nmos w=48u l=2u ng=8           $ as xgatea
xloada CG PBIAS VSTORE VSTORE sg13_hv_pmos w=2u l=4u        $ half of xpdiode, a quarter unit
xloadb CM CM VSTORE VSTORE sg13_hv_pmos w=4u l=1u           $ W/L 4 leaves xgateb in saturation at 500 nA, small so CM settles fast

* LOAD BIAS
xpfeed PBIAS NB PF VSS sg13_hv_nmos w=2u l=4u               $ with xpfeed2 half a unit
xpfeed2 PF NB VSS VSS sg13_hv_nmos w=2u l=4u                $ as xpfeed
xpdiode PBIAS PBIAS VSTORE VSTORE sg13_hv_pmos w=4u l=4u ng=2   $ two xloada in parallel

* CURRENT COMPARISON
* The clamp returns to X rather than VSS. It stays off until X has fallen, so it takes nothing
* from the comparison, and then holds Y one Vgs above X. With INP well above INN this branch
* carries nearly a whole sink current from VSTORE.
xmirror Y CM VSTORE VSTORE sg13_hv_pmos w=4u l=1u           $ same as xloadb
xref Y NB R1 VSS sg13_hv_nmos w=2u l=4u                     $ with xref2 to xref4 a quarter unit, equal to the xloada current
xref2 R1 NB R2 VSS sg13_hv_nmos w=2u l=4u                   $ as xref
xref3 R2 NB R3 VSS sg13_hv_nmos w=2u l=4u                   $ as xref
xref4 R3 NB VSS VSS sg13_hv_nmos w=2u l=4u                  $ as xref
xclampy Y Y X VSS sg13_hv_nmos w=0.3u l=1u                  $ small, carries only the surplus of xmirror

* HYSTERESIS
* With CS high an eighth more of the right branch current reaches Y. Without it X and the stages after
* it linger mid-rail while VMON creeps through the threshold, and the FSM's input cell then draws
* crowbar current for microseconds at each decision. The eighth is steered rather than switched, into
* a diode that holds YF near Y's level, so that joining YF to Y at a flip moves no charge: a YF at
* VSTORE, or at VSS, kicked Y by tenths of a volt and CS chattered or the run stopped.
xfbmirror YF CM VSTORE VSTORE sg13_hv_pmos w=0.5u l=1u      $ an eighth of xmirror
xfbswitch Y CS YF VSS sg13_hv_nmos w=0.5u l=0.5u            $ steers the eighth to Y while CS is high
xfbdump YF CSB YD VSS sg13_hv_nmos w=0.5u l=0.5u            $ and to the diode while CS is low
xfbdiode YD YD VSS VSS sg13_hv_nmos w=1u l=0.5u             $ as xpulldown, so YF rests near the level at which Y trips

* OUTPUT STAGE
* The pull-up and the buffer are starved from PB, so X resting mid-rail draws about 1.5 PB currents.
xpbias PB NB PBS VSS sg13_hv_nmos w=2u l=4u                 $ with xpbias2 half a unit
xpbias2 PBS NB VSS VSS sg13_hv_nmos w=2u l=4u               $ as xpbias
xpbdiode PB PB VDD VDD sg13_lv_pmos w=1u l=1u               $ reference for the VDD-side pull-ups
xpullup X PB VDD VDD sg13_lv_pmos w=1u l=2u                 $ about half of the PB current
xpulldown X Y VSS VSS sg13_hv_nmos w=1u l=0.5u              $ W/L 2, wins against xpullup once Y passes about 0.4 V
xtopstarve S1 PB VDD VDD sg13_lv_pmos w=1u l=1u             $ one PB current
xbufp CSI X S1 VDD sg13_lv_pmos w=0.5u l=0.13u              $ minimum, xtopstarve sets the current
xbufn CSI X VSS VSS sg13_lv_nmos w=0.5u l=0.13u             $ minimum

* EDGE SHAPING
* CSI moves at the starved current, about a microsecond through mid-rail, which would cost a few pJ of
* crowbar in the FSM's input cell at every decision. A long-channel inverter limits that current to
* a few hundred nA and hands a sharp edge to the output inverter.
xshapep CSB CSI VDD VDD sg13_lv_pmos w=0.3u l=6u            $ about 0.2 uA at mid-rail
xshapen CSB CSI VSS VSS sg13_lv_nmos w=0.3u l=6u            $ as xshapep
xkeep CSI CSB VDD VDD sg13_lv_pmos w=0.3u l=4u             $ finishes the starved rise of CSI, weak enough for xbufn to overcome
xoutp CS CSB VDD VDD sg13_lv_pmos w=0.5u l=0.13u            $ minimum, drives the FSM input
xoutn CS CSB VSS VSS sg13_lv_nmos w=0.5u l=0.13u            $ minimum

* POWER-DOWN
* The bias cell holds NB at VSS, which turns every sink off. X is held high, so xbufn holds CSI low
* and CS follows it low. CG is held at VSTORE: left floating, junction leakage takes it low, and
* charging the common-gate pair's gates from there with a quarter unit takes over 100 us after PD falls.
xoffpbias PBIAS PDHB VSTORE VSTORE sg13_hv_pmos w=0.5u l=0.5u   $ only holds a node
xoffcg CG PDHB VSTORE VSTORE sg13_hv_pmos w=0.5u l=0.5u   $ only holds a node
xoffy Y PDH VSS VSS sg13_hv_nmos w=0.5u l=0.5u              $ only holds a node
xoffx X PDHB VDD VDD sg13_hv_pmos w=0.5u l=0.5u             $ only holds a node, hv because PDHB swings to VMAX

* WIRE LOADS
* Routing, a few fF per node. Every n-well sits on VSTORE or VDD, so no well load is drawn.
cwire_va VA VSS 2f
cwire_vb VB VSS 2f
cwire_cg CG VSS 2f
cwire_cm CM VSS 2f
cwire_pbias PBIAS VSS 3f
cwire_y Y VSS 1f
cwire_yf YF VSS 1f
cwire_yd YD VSS 1f
cwire_pb PB VSS 2f
cwire_x X VSS 2f
cwire_csi CSI VSS 2f
cwire_csb CSB VSS 2f
cwire_cs CS VSS 3f

.ends comparator
