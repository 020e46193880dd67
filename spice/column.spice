.include integrator.spice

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

* rows
xrow0 wl0 bl blb xd0 colp coln vdd vss cim_cell
xrow1 wl1 bl blb xd1 colp coln vdd vss cim_cell
xrow2 wl2 bl blb xd2 colp coln vdd vss cim_cell
xrow3 wl3 bl blb xd3 colp coln vdd vss cim_cell
xrow4 wl4 bl blb xd4 colp coln vdd vss cim_cell
xrow5 wl5 bl blb xd5 colp coln vdd vss cim_cell
xrow6 wl6 bl blb xd6 colp coln vdd vss cim_cell
xrow7 wl7 bl blb xd7 colp coln vdd vss cim_cell
xrow8 wl8 bl blb xd8 colp coln vdd vss cim_cell
xrow9 wl9 bl blb xd9 colp coln vdd vss cim_cell
xrow10 wl10 bl blb xd10 colp coln vdd vss cim_cell
xrow11 wl11 bl blb xd11 colp coln vdd vss cim_cell
xrow12 wl12 bl blb xd12 colp coln vdd vss cim_cell
xrow13 wl13 bl blb xd13 colp coln vdd vss cim_cell
xrow14 wl14 bl blb xd14 colp coln vdd vss cim_cell
xrow15 wl15 bl blb xd15 colp coln vdd vss cim_cell

* estimated wire loads: lines and bit lines run the column height, controls its width
cw_colp colp vss 25f
cw_coln coln vss 25f
cw_bl bl vss 30f
cw_blb blb vss 30f
cw_wl0 wl0 vss 4f
cw_wl1 wl1 vss 4f
cw_wl2 wl2 vss 4f
cw_wl3 wl3 vss 4f
cw_wl4 wl4 vss 4f
cw_wl5 wl5 vss 4f
cw_wl6 wl6 vss 4f
cw_wl7 wl7 vss 4f
cw_wl8 wl8 vss 4f
cw_wl9 wl9 vss 4f
cw_wl10 wl10 vss 4f
cw_wl11 wl11 vss 4f
cw_wl12 wl12 vss 4f
cw_wl13 wl13 vss 4f
cw_wl14 wl14 vss 4f
cw_wl15 wl15 vss 4f
cw_xd0 xd0 vss 3f
cw_xd1 xd1 vss 3f
cw_xd2 xd2 vss 3f
cw_xd3 xd3 vss 3f
cw_xd4 xd4 vss 3f
cw_xd5 xd5 vss 3f
cw_xd6 xd6 vss 3f
cw_xd7 xd7 vss 3f
cw_xd8 xd8 vss 3f
cw_xd9 xd9 vss 3f
cw_xd10 xd10 vss 3f
cw_xd11 xd11 vss 3f
cw_xd12 xd12 vss 3f
cw_xd13 xd13 vss 3f
cw_xd14 xd14 vss 3f
cw_xd15 xd15 vss 3f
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
