.include ../../spice/integrator.spice

* supply and the bank's reference branch
vsupply vdd 0 {vdd}
vbank bank 0 {vdd}
vground vss 0 0
ibank bank_gate 0 40u
xbank_ref bank_gate bank_gate bank bank sg13_lv_pmos w=16u l=1u ng=4 m=1 as=3.4p ad=3.4p ps=22.72u pd=22.72u
xmirror iref bank_gate vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
vpd pd 0 dc 0

* frozen controls through 1 kOhm, set per state
vrst s_rst 0 dc 0
rrst s_rst rst 1k noisy=0
vph_l s_ph_l 0 dc 0
rph_l s_ph_l ph_l 1k noisy=0
vph_a s_ph_a 0 dc 0
rph_a s_ph_a ph_a 1k noisy=0
vph_c s_ph_c 0 dc 0
rph_c s_ph_c ph_c 1k noisy=0
vph_p s_ph_p 0 dc 0
rph_p s_ph_p ph_p 1k noisy=0
vsel2r s_sel2r 0 dc 0
rsel2r s_sel2r sel2r 1k noisy=0
vsel1r s_sel1r 0 dc 0
rsel1r s_sel1r sel1r 1k noisy=0
vph_s s_ph_s 0 dc 0
rph_s s_ph_s ph_s 1k noisy=0
vcm1 s_cm1 0 dc 0
rcm1 s_cm1 cm1 1k noisy=0
vcm2 s_cm2 0 dc 0
rcm2 s_cm2 cm2 1k noisy=0
vcm_init s_cm_init 0 dc 0
rcm_init s_cm_init cm_init 1k noisy=0

xintegrator vdd vss iref pd colp coln outp outn adcp adcn
+ rst ph_l ph_a ph_c ph_p sel2r sel1r ph_s cm1 cm2 cm_init
+ sump gate_p sumn gate_n drive_p drive_n cmfb_out cmfb_in fvf_drive fvf_gate vbn vcmo integrator_open

* sixteen unit capacitors per line in two groups of eight, their plates driven through 200 Ohm like the cells' drivers
xrow_p0 colp first_p cap_cmim w=2.2u l=2.2u
xrow_p1 colp first_p cap_cmim w=2.2u l=2.2u
xrow_p2 colp first_p cap_cmim w=2.2u l=2.2u
xrow_p3 colp first_p cap_cmim w=2.2u l=2.2u
xrow_p4 colp first_p cap_cmim w=2.2u l=2.2u
xrow_p5 colp first_p cap_cmim w=2.2u l=2.2u
xrow_p6 colp first_p cap_cmim w=2.2u l=2.2u
xrow_p7 colp first_p cap_cmim w=2.2u l=2.2u
xrow_p8 colp second_p cap_cmim w=2.2u l=2.2u
xrow_p9 colp second_p cap_cmim w=2.2u l=2.2u
xrow_p10 colp second_p cap_cmim w=2.2u l=2.2u
xrow_p11 colp second_p cap_cmim w=2.2u l=2.2u
xrow_p12 colp second_p cap_cmim w=2.2u l=2.2u
xrow_p13 colp second_p cap_cmim w=2.2u l=2.2u
xrow_p14 colp second_p cap_cmim w=2.2u l=2.2u
xrow_p15 colp second_p cap_cmim w=2.2u l=2.2u
xrow_n0 coln first_n cap_cmim w=2.2u l=2.2u
xrow_n1 coln first_n cap_cmim w=2.2u l=2.2u
xrow_n2 coln first_n cap_cmim w=2.2u l=2.2u
xrow_n3 coln first_n cap_cmim w=2.2u l=2.2u
xrow_n4 coln first_n cap_cmim w=2.2u l=2.2u
xrow_n5 coln first_n cap_cmim w=2.2u l=2.2u
xrow_n6 coln first_n cap_cmim w=2.2u l=2.2u
xrow_n7 coln first_n cap_cmim w=2.2u l=2.2u
xrow_n8 coln second_n cap_cmim w=2.2u l=2.2u
xrow_n9 coln second_n cap_cmim w=2.2u l=2.2u
xrow_n10 coln second_n cap_cmim w=2.2u l=2.2u
xrow_n11 coln second_n cap_cmim w=2.2u l=2.2u
xrow_n12 coln second_n cap_cmim w=2.2u l=2.2u
xrow_n13 coln second_n cap_cmim w=2.2u l=2.2u
xrow_n14 coln second_n cap_cmim w=2.2u l=2.2u
xrow_n15 coln second_n cap_cmim w=2.2u l=2.2u
rfirst_p first_source_p first_p 200 noisy=0
rsecond_p second_source_p second_p 200 noisy=0
rfirst_n first_source_n first_n 200 noisy=0
rsecond_n second_source_n second_n 200 noisy=0
cw_colp colp vss 25f
cw_coln coln vss 25f
xadc_p adcp vss cap_cmim w=18.2u l=18.2u
xadc_n adcn vss cap_cmim w=18.2u l=18.2u

* dc paths from servos of gain 100 through 100 MOhm, as in the loop testbench; they make no noise
vcmi vcmi vss {vdd/3}
eservo_p servo_p vss vol='v(vcmi) + 100 * (v(vcmi) - v(sump))'
eservo_n servo_n vss vol='v(vcmi) + 100 * (v(vcmi) - v(sumn))'
rhold_p sump servo_p 100meg noisy=0
rhold_n sumn servo_n 100meg noisy=0
eservo_cm servo_cm vss vol='v(vbn) + 100 * ((v(outp) + v(outn)) / 2 - v(vcmo))'
rhold_cm servo_cm cmfb_out 100meg noisy=0

* differential probes at the amplifier's inputs; the other breaks are closed
vdm_p gate_p sump dc 0 ac 0
vdm_n gate_n sumn dc 0 ac 0
idm_p vss sump dc 0 ac 0
idm_n vss sumn dc 0 ac 0
vcm_p outp drive_p dc 0
vcm_n outn drive_n dc 0
vcmfb cmfb_in cmfb_out dc 0
vfvf fvf_gate fvf_drive dc 0

* ac current into the vcmo tap, for the ladder's impedance
iladder vss vcmo dc 0 ac 0

.csparam supply={vdd}

* Ch's plates float behind open switches in accumulate; the search starts them near their references
.nodeset v(xintegrator.half_in_p)={vdd/3} v(xintegrator.half_in_n)={vdd/3}
.nodeset v(xintegrator.half_out_p)={vdd/3} v(xintegrator.half_out_n)={vdd/3}
.nodeset v(xintegrator.select_p)={vdd/3} v(xintegrator.select_n)={vdd/3}
* the outputs and summing nodes start at vcmo and vcmi, since under a weak amplifier the search otherwise ends
* in its transient fallback and fails
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(sump)={vdd/3} v(sumn)={vdd/3}
