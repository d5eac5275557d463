.include rect_core.spice
.include monitor.spice
.include bias.spice
.include comparator.spice
.include thr_mux.spice
.include level_shift.spice
.include split_drive.spice

.subckt harvester_analog RF VSTORE VDD VSS IBIAS VTH_LO VTH_HI PD EN6 EN4 EN3 ES EG THSEL VMON CS

* RECTIFIERS
xcore RF VSTORE VMAX N1 E6HB E4H E4HB SPLITH E3HB EGH VSS rect_core
xmon RF VMON NB N1 E4H E4HB E3H E3HB VSS monitor

* T6 TAP ENABLE
* The T6 switch is on in six and in three stages.
xtap6 E6 EN6 EN3 VDD VSS sg13g2_or2_1

* LEVEL SHIFTERS
xls6 E6 E6H E6HB VDD VMAX VSS level_shift
xls4 EN4 E4H E4HB VDD VMAX VSS level_shift
xls3 EN3 E3H E3HB VDD VMAX VSS level_shift
xlss ES ESH ESHB VDD VMAX VSS level_shift
xlsg EG EGH EGHB VDD VMAX VSS level_shift
xsplit ESHB EGH SPLITH VMAX VSS split_drive
xlssel THSEL SEL SELB VDD VMAX VSS level_shift
xlspd PD PDH PDHB VDD VMAX VSS level_shift

* DECISION
xbias IBIAS NB PDH PDHB VSTORE VSS bias
xmux VTH_LO VTH_HI VTHS SEL SELB VMAX VSS thr_mux
xcmp VMON VTHS CS NB PDH PDHB VSTORE VDD VSS comparator

.ends harvester_analog
