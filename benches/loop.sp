COSCA integrator loop gain in each closed-loop state

.include ../spice/integrator.spice
.options method=gear reltol=1e-4 rshunt=1e12

* supply and the bank's reference branch
vsupply vdd 0 {vdd}
vbank bank 0 {vdd}
vground vss 0 0
ibank bank_gate 0 40u
xbank_ref bank_gate bank_gate bank bank sg13_lv_pmos w=16u l=1u ng=4 m=1 as=3.4p ad=3.4p ps=22.72u pd=22.72u
xmirror iref bank_gate vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
vpd pd 0 dc 0

* frozen controls through 1 kOhm, set per state below
vrst s_rst 0 dc 0
rrst s_rst rst 1k
vph_l s_ph_l 0 dc 0
rph_l s_ph_l ph_l 1k
vph_a s_ph_a 0 dc 0
rph_a s_ph_a ph_a 1k
vph_c s_ph_c 0 dc 0
rph_c s_ph_c ph_c 1k
vph_p s_ph_p 0 dc 0
rph_p s_ph_p ph_p 1k
vsel2r s_sel2r 0 dc 0
rsel2r s_sel2r sel2r 1k
vsel1r s_sel1r 0 dc 0
rsel1r s_sel1r sel1r 1k
vph_s s_ph_s 0 dc 0
rph_s s_ph_s ph_s 1k
vcm1 s_cm1 0 dc 0
rcm1 s_cm1 cm1 1k
vcm2 s_cm2 0 dc 0
rcm2 s_cm2 cm2 1k
vcm_init s_cm_init 0 dc 0
rcm_init s_cm_init cm_init 1k

xintegrator vdd vss iref pd colp coln outp outn adcp adcn
+ rst ph_l ph_a ph_c ph_p sel2r sel1r ph_s cm1 cm2 cm_init
+ sump gate_p sumn gate_n drive_p drive_n cmfb_out cmfb_in fvf_drive fvf_gate vbn vcmo integrator_open

* the rows at rest load each line with sixteen unit capacitors to driven plates, as one equal-area mim
xrows_p colp vss cap_cmim w=2.2u l=35.2u
xrows_n coln vdd cap_cmim w=2.2u l=35.2u
cw_colp colp vss 25f
cw_coln coln vss 25f
xadc_p adcp vss cap_cmim w=18.2u l=18.2u
xadc_n adcn vss cap_cmim w=18.2u l=18.2u

* dc paths: 100 MOhm from servos of gain 100, so leakage cannot move the operating point. The
* servos hand over to the loop's own path below 2 MHz. The common-mode servo reads the driven side of the
* output break, so it lies inside the loop that the probes measure, and on that loop the handover makes a
* 0 dB crossing of its own; each margin is read at the last crossing, the loop's crossover
vcmi vcmi vss {vdd/3}
eservo_p servo_p vss vol='v(vcmi) + 100 * (v(vcmi) - v(sump))'
eservo_n servo_n vss vol='v(vcmi) + 100 * (v(vcmi) - v(sumn))'
rhold_p sump servo_p 100meg
rhold_n sumn servo_n 100meg
eservo_cm servo_cm vss vol='v(vbn) + 100 * ((v(outp) + v(outn)) / 2 - v(vcmo))'
rhold_cm servo_cm cmfb_out 100meg

* probes: series sources toward the forward side of each break, currents into its return side
vdm_p gate_p sump dc 0 ac 0
vdm_n gate_n sumn dc 0 ac 0
idm_p vss sump dc 0 ac 0
idm_n vss sumn dc 0 ac 0
vcm_p outp drive_p dc 0 ac 0
vcm_n outn drive_n dc 0 ac 0
icm_p vss drive_p dc 0 ac 0
icm_n vss drive_n dc 0 ac 0
vcmfb cmfb_in cmfb_out dc 0 ac 0
icmfb vss cmfb_out dc 0 ac 0
vfvf fvf_gate fvf_drive dc 0 ac 0
ifvf vss fvf_drive dc 0 ac 0

.csparam supply={vdd}

* in the accumulate state Ch's plates float behind open switches, where leakage alone sets them; the
* operating point search starts them near the references that they hold in use (without this it fails
* on the extracted core in that state)
.nodeset v(xintegrator.half_in_p)={vdd/3} v(xintegrator.half_in_n)={vdd/3}
.nodeset v(xintegrator.half_out_p)={vdd/3} v(xintegrator.half_out_n)={vdd/3}
.nodeset v(xintegrator.select_p)={vdd/3} v(xintegrator.select_n)={vdd/3}

.control
set wr_singlescale
set wr_vecnames
save v(sump) v(sumn) v(gate_p) v(gate_n) v(drive_p) v(drive_n) v(outp) v(outn) v(vcmo) v(cmfb_out) v(cmfb_in) v(fvf_drive) v(fvf_gate) i(vdm_p) i(vdm_n) i(vcm_p) i(vcm_n) i(vcmfb) i(vfvf)

* states: accumulate (P = 1), accumulate with ch across cint, cint alone, ch across cint (P = 1), sampling
* with cm1, and the hold's first ticks as the sequencer runs them (ph_s and ph_l with cm2, so the refresh
* capacitors sit beside the sense capacitors while the adc's capacitors load the outputs)
let high = supply
set high = "$&high"
set ph_a_levels = ( $high $high 0 0 0 0 )
set ph_c_levels = ( 0 $high 0 $high 0 0 )
set ph_l_levels = ( 0 0 $high $high $high $high )
set ph_p_levels = ( 0 0 $high 0 0 0 )
set sel1r_levels = ( 0 0 $high 0 0 $high )
set ph_s_levels = ( 0 0 0 0 $high $high )
set cm1_levels = ( 0 0 $high $high $high 0 )
set cm2_levels = ( $high $high 0 0 0 $high )
foreach state 1 2 3 4 5 6
  alter vph_a dc=$ph_a_levels[$state]
  alter vph_c dc=$ph_c_levels[$state]
  alter vph_l dc=$ph_l_levels[$state]
  alter vph_p dc=$ph_p_levels[$state]
  alter vsel1r dc=$sel1r_levels[$state]
  alter vph_s dc=$ph_s_levels[$state]
  alter vcm1 dc=$cm1_levels[$state]
  alter vcm2 dc=$cm2_levels[$state]

  * operating point. The fvf devices' headroom is printed by the ota_ab testbench: the drawn core is flat
  * once extracted, and its devices are renumbered, so this testbench cannot reach them
  op
  let cm_error$state = ((v(outp) + v(outn)) / 2 - v(vcmo)) * 1e3
  print cm_error$state

  * differential, at the amplifier's inputs
  alter vdm_p ac=1
  alter vdm_n ac=-1
  ac dec 10 100k 100g
  set voltage = $curplot
  alter vdm_p ac=0
  alter vdm_n ac=0
  alter idm_p ac=1
  alter idm_n ac=-1
  ac dec 10 100k 100g
  alter idm_p ac=0
  alter idm_n ac=0
  let tv = -({$voltage}.v(sump) - {$voltage}.v(sumn)) / ({$voltage}.v(gate_p) - {$voltage}.v(gate_n))
  let forward = -(i(vdm_p) - i(vdm_n))
  let ti = (2 - forward) / forward
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let loopdb = db(loop)
  let phase = 180 + ph(loop) * 180 / pi
  meas ac ugf$state when loopdb=0 fall=LAST
  meas ac pm$state find phase at=ugf$state
  wrdata dm_loop_$state loopdb phase

  * common mode, between the amplifier's outputs and the nets they drive
  alter vcm_p ac=1
  alter vcm_n ac=1
  ac dec 10 100k 100g
  set voltage = $curplot
  alter vcm_p ac=0
  alter vcm_n ac=0
  alter icm_p ac=1
  alter icm_n ac=1
  ac dec 10 100k 100g
  alter icm_p ac=0
  alter icm_n ac=0
  let tv = -({$voltage}.v(drive_p) + {$voltage}.v(drive_n)) / ({$voltage}.v(outp) + {$voltage}.v(outn))
  let forward = -(i(vcm_p) + i(vcm_n))
  let ti = (2 - forward) / forward
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let loopdb = db(loop)
  let phase = 180 + ph(loop) * 180 / pi
  meas ac cm_ugf$state when loopdb=0 fall=LAST
  meas ac cm_pm$state find phase at=cm_ugf$state

  * the cmfb's own loop, at its output
  alter vcmfb ac=1
  ac dec 10 100k 100g
  set voltage = $curplot
  alter vcmfb ac=0
  alter icmfb ac=1
  ac dec 10 100k 100g
  alter icmfb ac=0
  let tv = -{$voltage}.v(cmfb_out) / {$voltage}.v(cmfb_in)
  let forward = -i(vcmfb)
  let ti = (1 - forward) / forward
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let loopdb = db(loop)
  let phase = 180 + ph(loop) * 180 / pi
  meas ac cmfb_ugf$state when loopdb=0 fall=LAST
  meas ac cmfb_pm$state find phase at=cmfb_ugf$state

  * the fvf tail's local loop, at M13's gate
  alter vfvf ac=1
  ac dec 10 100k 100g
  set voltage = $curplot
  alter vfvf ac=0
  alter ifvf ac=1
  ac dec 10 100k 100g
  alter ifvf ac=0
  let tv = -{$voltage}.v(fvf_drive) / {$voltage}.v(fvf_gate)
  let forward = -i(vfvf)
  let ti = (1 - forward) / forward
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let loopdb = db(loop)
  let phase = 180 + ph(loop) * 180 / pi
  meas ac fvf_ugf$state when loopdb=0 fall=LAST
  meas ac fvf_pm$state find phase at=fvf_ugf$state
end
.endc
.end
