.include integrator.spice
.include cim_array.spice

.subckt column vdd vss iref pd wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl blb xd0 xd1 xd2 xd3 xd4 xd5 xd6 xd7 xd8 xd9 xd10 xd11 xd12 xd13 xd14 xd15
+ outp outn adcp adcn
+ rst ph_l ph_a ph_c ph_p sel2r sel1r ph_s cm1 cm2 cm_init
xopen vdd vss iref pd wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl blb xd0 xd1 xd2 xd3 xd4 xd5 xd6 xd7 xd8 xd9 xd10 xd11 xd12 xd13 xd14 xd15
+ outp outn adcp adcn
+ rst ph_l ph_a ph_c ph_p sel2r sel1r ph_s cm1 cm2 cm_init
+ sump sump sumn sumn vcmfb vcmfb vbn vcmo column_open
.ends

* the loop testbench opens the column at the amplifier's inputs and common-mode control
.subckt column_open vdd vss iref pd wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl blb xd0 xd1 xd2 xd3 xd4 xd5 xd6 xd7 xd8 xd9 xd10 xd11 xd12 xd13 xd14 xd15
+ outp outn adcp adcn
+ rst ph_l ph_a ph_c ph_p sel2r sel1r ph_s cm1 cm2 cm_init
+ sump gate_p sumn gate_n sense control vbn vcmo
xintegrator vdd vss iref pd colp coln outp outn adcp adcn
+ rst ph_l ph_a ph_c ph_p sel2r sel1r ph_s cm1 cm2 cm_init
+ sump gate_p sumn gate_n outp outn sense control fvf fvf vbn vcmo integrator_open

* the drawn cell array, whose layout holds its lines, bit lines, word lines and row drives
xarray wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl blb
+ xd0 xd1 xd2 xd3 xd4 xd5 xd6 xd7 xd8 xd9 xd10 xd11 xd12 xd13 xd14 xd15 colp coln vdd vss cim_array

* estimated wire loads between leaves
* lines, about 20 um of TopMetal1 from the array's end to the line switches
cw_colp colp vss 2f
cw_coln coln vss 2f
* bit lines, about 20 um of Metal3 from the array's end to the write and read devices
cw_bl bl vss 2f
cw_blb blb vss 2f
* controls, across the integrator
cw_rst rst vss 15f
cw_ph_l ph_l vss 15f
cw_ph_a ph_a vss 15f
cw_ph_c ph_c vss 15f
cw_ph_p ph_p vss 15f
cw_sel2r sel2r vss 15f
cw_sel1r sel1r vss 15f
cw_ph_s ph_s vss 15f
cw_cm1 cm1 vss 15f
cw_cm2 cm2 vss 15f
cw_cm_init cm_init vss 15f
.ends
