.include cap_bank.spice
.include ota_core.spice

.subckt integrator vdd vss iref pd colp coln outp outn adcp adcn
+ rst ph_l ph_a ph_c ph_p sel2r sel1r ph_s cm1 cm2 cm_init
xopen vdd vss iref pd colp coln outp outn adcp adcn
+ rst ph_l ph_a ph_c ph_p sel2r sel1r ph_s cm1 cm2 cm_init
+ sump sump sumn sumn outp outn vcmfb vcmfb fvf fvf vbn ref3 integrator_open
.ends

* the loop testbench breaks the amplifier's inputs (gate_p, gate_n) and outputs (drive_p, drive_n) off the nets
* they connect to, and the core's own cmfb and fvf pin pairs
.subckt integrator_open vdd vss iref pd colp coln outp outn adcp adcn
+ rst ph_l ph_a ph_c ph_p sel2r sel1r ph_s cm1 cm2 cm_init
+ sump gate_p sumn gate_n drive_p drive_n cmfb_out cmfb_in fvf_drive fvf_gate vbn ref3
xcore vdd vss iref pd gate_p gate_n drive_p drive_n outp outn cm1 cm2 cm_init ref1 ref2 ref3 ref4 ref5
+ cmfb_out cmfb_in fvf_drive fvf_gate vbn ota_core_open

* integrating and halving capacitors, top plates on the summing side
xcint_p sumn outp cap_bank48
xcint_n sump outn cap_bank48
xch_p half_in_p half_out_p cap_bank48
xch_n half_in_n half_out_n cap_bank48

* reset
xreset_p sump ref2 rst vdd vss tgate wn=4u wp=4u
xreset_n sumn ref2 rst vdd vss tgate wn=4u wp=4u
xreset_out outp outn rst vdd vss tgate wn=20u wp=20u

* lines to vcmi, then to the summing nodes
xline_p colp ref2 ph_l vdd vss tgate wn=4u wp=4u
xline_n coln ref2 ph_l vdd vss tgate wn=4u wp=4u
xacc_p colp sump ph_a vdd vss tgate wn=4u wp=4u
xacc_n coln sumn ph_a vdd vss tgate wn=4u wp=4u

* halving, ch across cint
xhalf_in_p half_in_p sumn ph_c vdd vss tgate wn=4u wp=4u
xhalf_out_p half_out_p outp ph_c vdd vss tgate wn=20u wp=20u
xhalf_in_n half_in_n sump ph_c vdd vss tgate wn=4u wp=4u
xhalf_out_n half_out_n outn ph_c vdd vss tgate wn=20u wp=20u

* precharge of ch to r or 2r
xpre_in_p half_in_p ref2 ph_p vdd vss tgate wn=4u wp=4u
xpre_in_n half_in_n ref2 ph_p vdd vss tgate wn=4u wp=4u
xpre_out_p half_out_p select_p ph_p vdd vss tgate wn=20u wp=20u
xpre_out_n half_out_n select_n ph_p vdd vss tgate wn=20u wp=20u
xsel2r_p select_p ref1 sel2r vdd vss tgate wn=4u wp=4u
xsel1r_p select_p ref2 sel1r vdd vss tgate wn=4u wp=4u
xsel2r_n select_n ref5 sel2r vdd vss tgate wn=4u wp=4u
xsel1r_n select_n ref4 sel1r vdd vss tgate wn=4u wp=4u

* output sampling onto the adc capacitors
xsample_p outp adcp ph_s ph_l vdd vss sample_switch
xsample_n outn adcn ph_s ph_l vdd vss sample_switch

* estimated wire loads and bottom-plate parasitics
cw_sump sump vss 6f
cw_sumn sumn vss 6f
cw_outp outp vss 20f
cw_outn outn vss 20f
cw_half_out_p half_out_p vss 20f
cw_half_out_n half_out_n vss 20f
cw_half_in_p half_in_p vss 4f
cw_half_in_n half_in_n vss 4f
cw_select_p select_p vss 4f
cw_select_n select_n vss 4f
cw_adcp adcp vss 10f
cw_adcn adcn vss 10f
.ends
