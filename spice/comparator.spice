.subckt comparator INP INN CS NB PDH PDHB VSTORE VDD VSS

* INPUT FOLLOWERS
* INP above VSTORE only pulls VB up to VF, which still reads as above.
xfollown VA INN VF VSS sg13_hv_nmos w=40u l=0.5u ng=8    $ 20 um2 for matching, W/L 80 for headroom at low thresholds
xfollowp VB INP VF VSS sg13_hv_nmos w=40u l=0.5u ng=8    $ as xfollown

* COMMON-GATE PAIR
* Each pMOS has its own well on its source. With the wells on VSTORE the lowest usable threshold rises by over 0.3 V.
xgatel CG CG VA VA sg13_hv_pmos w=20u l=1u ng=4          $ 20 um2 for matching, L = 1 um halves the DIBL offset of 0.5 um
xgater CMP CG VB VB sg13_hv_pmos w=20u l=1u ng=4         $ as xgatel
xsinkl CG NB SL VSS sg13_hv_nmos w=4u l=4u ng=2          $ with xsinkl2 four NB units, one bias current and 32 um2 for matching
xsinkl2 SL NB VSS VSS sg13_hv_nmos w=4u l=4u ng=2        $ as xsinkl
xsinkr CMP NB SR VSS sg13_hv_nmos w=4u l=4u ng=2         $ as xsinkl
xsinkr2 SR NB VSS VSS sg13_hv_nmos w=4u l=4u ng=2        $ as xsinkl

* OUTPUT STAGE
* CMP rises only to VB, about 0.45 V at the lowest threshold, so a wide nMOS against a weak pull-up sets X.
xpbias PB NB VSS VSS sg13_hv_nmos w=2u l=4u              $ one NB unit
xpdiode PB PB VDD VDD sg13_lv_pmos w=1u l=1u             $ reference for the VDD-side pull-ups
xpullup X PB VDD VDD sg13_lv_pmos w=1u l=2u              $ about 0.6 of the bias
xdetect X CMP VSS VSS sg13_hv_nmos w=10u l=0.5u          $ W/L 20, so X switches with CMP near 0.38 V

* OUTPUT BUFFER
* Starved both ways, so X resting mid-rail draws no more than one bias current.
xtopstarve S1 PB VDD VDD sg13_lv_pmos w=1u l=1u          $ one bias current
xbufp CS X S1 VDD sg13_lv_pmos w=0.5u l=0.13u            $ minimum, the starving devices set the current
xbufn CS X S2 VSS sg13_lv_nmos w=0.5u l=0.13u            $ as xbufp
xbotstarve S2 NB VSS VSS sg13_hv_nmos w=2u l=4u          $ one NB unit

* POWER-DOWN
* The bias cell holds NB at VSS, which turns the sinks off. The followers are cut from VSTORE too, because
* a high INP would otherwise still find a path through xgater to the grounded CMP node.
xoffsupply VF PDH VSTORE VSTORE sg13_hv_pmos w=2u l=0.5u  $ a few mV drop at the 500 nA bias
xoffcmp CMP PDH VSS VSS sg13_hv_nmos w=0.5u l=0.5u        $ only holds a node
xoffx X PDHB VDD VDD sg13_hv_pmos w=0.5u l=0.5u           $ only holds a node, hv because PDHB swings to VMAX
xoffcs CS PDH VSS VSS sg13_hv_nmos w=0.5u l=0.5u          $ only holds a node

* WIRE LOADS
* The wells of xgatel and xgater are about 57 um2 with 30 um of edge each.
cwell_va VA VSS 18f
cwell_vb VB VSS 18f
cwire_va VA VSS 2f
cwire_vb VB VSS 2f
cwire_vf VF VSS 2f
cwire_cg CG VSS 2f
cwire_cmp CMP VSS 2f
cwire_pb PB VSS 2f
cwire_x X VSS 2f
cwire_cs CS VSS 3f

.ends comparator
