* VDD to VMAX level shifter, both output polarities

.subckt level_shift IN OUT OUTB VDD VMAX VSS

* INPUT INVERTER ON VDD
XMPI INB IN VDD VDD sg13_lv_pmos w=0.3u l=0.5u    $ long channel, leaks 2 pA with IN high
XMNI INB IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u   $ minimum length, the kit's lv nMOS leaks least there (halo)

* PULL-DOWNS
XMN1 OUTB IN VSS VSS sg13_hv_nmos w=2u l=0.45u    $ wins against MP1 with 1.08 V gate drive and VMAX at 3.3 V
XMN2 OUT INB VSS VSS sg13_hv_nmos w=2u l=0.45u    $ same as MN1

* CROSS-COUPLED LOADS
XMP1 OUTB OUT VMAX VMAX sg13_hv_pmos w=0.4u l=0.6u   $ weak for contention, still charges 200 fF in 35 ns at VMAX 1.6 V
XMP2 OUT OUTB VMAX VMAX sg13_hv_pmos w=0.4u l=0.6u   $ same as MP1

* WIRE LOADS
* Routing estimate of a few fF per node. The n-well of MP1 and MP2 (about 3 x 4 um)
* adds 70 aF/um2 and 0.47 fF/um of perimeter from VMAX to the substrate.
cwire_inb INB VSS 2f
cwire_out OUT VSS 3f
cwire_outb OUTB VSS 3f
cwire_well VMAX VSS 7.4f

.ends
