* The device check's synthetic cell (tests/test_17_devices.tcl), held to the finger tables of
* this folder: one nmos of two fingers (M1), one pmos of two instances of two fingers (M13: four
* gates of w/ng = 5 um), two devices whose names are more than M and a number (MC1, MDW) and a
* resistor this check does not hold.
.SUBCKT negres_core V1 V2 IBIAS VDD VSS
M1 NA V1 X1 VSS sg13_lv_nmos w=2u l=1u ng=2 m=1
M13 IBIAS IBIAS VDD VDD sg13_lv_pmos w=10u l=1u ng=2 m=2
MC1 VSS ZA VSS VSS sg13_lv_nmos w=4u l=4u ng=1 m=1
MDW VBW VBW VSS VSS sg13_lv_nmos w=1u l=2.5u ng=2 m=1
RRZ1 FA ZA VSS rhigh w=0.5u l=6.66u m=1
.ENDS
