* cells as a netlister writes them, for the model's capacitor readout
.subckt cim_cell wl bl blb xd colp coln vdd vss
XMpass_q q wl bl vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCplus colp plate_p cap_cmim w=2.2e-6 l=2.2e-6 m=1
XCminus coln plate_n cap_cmim w=2.2e-6 l=2.2e-6 m=1
.ends

.subckt tgate a b control vdd vss wn=1u wp=1u
XMn a control b vss sg13_lv_nmos w=wn l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends
