* two rows and a dummy of the cell array as the extraction writes it, for the model's capacitor readout
.subckt cim_array wl0 wl1 bl blb xd0 xd1 colp coln vdd vss
X0 xrow0_plate_p xrow0_delayed vdd vdd sg13_lv_pmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=0.13u
X1 colp xrow0_plate_p cap_cmim l=2.2u w=2.2u
X2 coln xrow0_plate_n cap_cmim l=2.2u w=2.2u
X3 colp xrow1_plate_p cap_cmim l=2.2u w=2.2u
X4 coln xrow1_plate_n cap_cmim l=2.2u w=2.2u
X5 vss xdummy_bottom_plate_p cap_cmim l=2.2u w=2.2u
Cw1 colp xrow0_plate_p 3.2e-16
Cw2 colp xrow0_plate_n 3e-17
Cw3 coln xrow0_plate_n 3.1e-16
Cw4 coln xrow0_plate_p 3e-17
Cw5 xrow1_plate_p colp 3.4e-16
Cw6 colp xrow1_plate_n 3e-17
Cw7 coln xrow1_plate_n 3.3e-16
Cw8 coln xrow1_plate_p 2e-17
Cw9 colp coln 6.6e-15
Cw10 colp xd0 2e-17
.ends
