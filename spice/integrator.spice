.include cap_array.spice
.include ../build/netlist/tgate_4.spice
.include ../build/netlist/tgate_20.spice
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

* integrating and halving capacitors in one drawn array, top plates on the summing side
xcaps sumn outp sump outn half_in_p half_out_p half_in_n half_out_n vss cap_array

* reset
xreset_p sump ref2 rst vdd vss tgate_4
xreset_n sumn ref2 rst vdd vss tgate_4
xreset_out outp outn rst vdd vss tgate_20

* lines to vcmi, then to the summing nodes
xline_p colp ref2 ph_l vdd vss tgate_4
xline_n coln ref2 ph_l vdd vss tgate_4
xacc_p colp sump ph_a vdd vss tgate_4
xacc_n coln sumn ph_a vdd vss tgate_4

* halving, ch across cint
xhalf_in_p half_in_p sumn ph_c vdd vss tgate_4
xhalf_out_p half_out_p outp ph_c vdd vss tgate_20
xhalf_in_n half_in_n sump ph_c vdd vss tgate_4
xhalf_out_n half_out_n outn ph_c vdd vss tgate_20

* precharge of ch to r or 2r
xpre_in_p half_in_p ref2 ph_p vdd vss tgate_4
xpre_in_n half_in_n ref2 ph_p vdd vss tgate_4
xpre_out_p half_out_p select_p ph_p vdd vss tgate_20
xpre_out_n half_out_n select_n ph_p vdd vss tgate_20
xsel2r_p select_p ref1 sel2r vdd vss tgate_4
xsel1r_p select_p ref2 sel1r vdd vss tgate_4
xsel2r_n select_n ref5 sel2r vdd vss tgate_4
xsel1r_n select_n ref4 sel1r vdd vss tgate_4

* output sampling onto the adc capacitors
xsample_p outp adcp ph_s ph_l vdd vss sample_switch
xsample_n outn adcn ph_s ph_l vdd vss sample_switch

* outputs to vcmo while cm_init holds, so that a wake-up starts them at vcmo, with the cmfb's charge set there,
* rather than slewing them up from where a long power-down leaves them
xtie_p outp ref3 cm_init vdd vss tgate_20
xtie_n outn ref3 cm_init vdd vss tgate_20

* estimated wires between the leaves at 0.1 fF/um; the array's extraction holds its plates and buses
cw_sump sump vss 6f $ 60 um, array bus to the amplifier input and three switches
cw_sumn sumn vss 6f $ 60 um
cw_outp outp vss 12f $ 120 um, amplifier output to the array bus and five switches
cw_outn outn vss 12f $ 120 um
cw_half_out_p half_out_p vss 4f $ 40 um, array bus to two switches
cw_half_out_n half_out_n vss 4f $ 40 um
cw_half_in_p half_in_p vss 4f $ 40 um
cw_half_in_n half_in_n vss 4f $ 40 um
cw_select_p select_p vss 3f $ 30 um, between three switches
cw_select_n select_n vss 3f $ 30 um
cw_adcp adcp vss 10f
cw_adcn adcn vss 10f
.ends
