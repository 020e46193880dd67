COSCA amplifier core loop gain, closed by the integrator's capacitors

.include ../spice/cap_bank.spice
.include ../spice/ota_core.spice
.options method=gear reltol=1e-4 rshunt=1e12

* supply and the bank's reference branch
vsupply vdd 0 {vdd}
vbank bank 0 {vdd}
vground vss 0 0
ibank bank_gate 0 40u
xbank_ref bank_gate bank_gate bank bank sg13_lv_pmos w=16u l=1u ng=4 m=1 as=3.4p ad=3.4p ps=22.72u pd=22.72u
xmirror iref bank_gate vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
vpd pd 0 dc 0

* frozen cmfb phases and cm_init through 1 kOhm, set per state below
vcm1 s_cm1 0 dc 0
rcm1 s_cm1 cm1 1k
vcm2 s_cm2 0 dc 0
rcm2 s_cm2 cm2 1k
vcm_init s_cm_init 0 dc 0
rcm_init s_cm_init cm_init 1k

* the core, its cmfb and fvf pin pairs joined here, broken at the amplifier's inputs
xcore vdd vss iref pd gate_p gate_n outp outn outp outn cm1 cm2 cm_init v1 v2 v3 v4 v5
+ cmfb cmfb fvf fvf vbn ota_core_open

* integrating capacitors, always across the amplifier
xcint_p sumn outp cap_bank48
xcint_n sump outn cap_bank48

* each state's capacitors, each connected through 1 mOhm or left open through 1e15 Ohm; the halving
* capacitors sit across cint, the lines (sixteen rows as one equal-area mim and their wire) on the summing
* nodes, and the adc's sampling capacitors on the outputs
xch_p half_in_p half_out_p cap_bank48
xch_n half_in_n half_out_n cap_bank48
rch_in_p half_in_p sumn 1e15
rch_out_p half_out_p outp 1e15
rch_in_n half_in_n sump 1e15
rch_out_n half_out_n outn 1e15
xrows_p line_p vss cap_cmim w=2.2u l=35.2u
xrows_n line_n vss cap_cmim w=2.2u l=35.2u
cw_line_p line_p vss 25f
cw_line_n line_n vss 25f
rline_p line_p sump 1e15
rline_n line_n sumn 1e15
xadc_p adc_p vss cap_cmim w=18.2u l=18.2u
xadc_n adc_n vss cap_cmim w=18.2u l=18.2u
radc_p adc_p outp 1e15
radc_n adc_n outn 1e15

* estimated wire loads of the integrator
cw_sump sump vss 6f
cw_sumn sumn vss 6f
cw_outp outp vss 20f
cw_outn outn vss 20f

* dc paths: 100 MOhm from servos of gain 100, handing over to the loop below 2 MHz
vcmi vcmi vss {vdd/3}
eservo_p servo_p vss vol='v(vcmi) + 100 * (v(vcmi) - v(sump))'
eservo_n servo_n vss vol='v(vcmi) + 100 * (v(vcmi) - v(sumn))'
rhold_p sump servo_p 100meg
rhold_n sumn servo_n 100meg
eservo_cm servo_cm vss vol='v(vbn) + 100 * ((v(outp) + v(outn)) / 2 - v(v3))'
rhold_cm servo_cm cmfb 100meg

* balanced probes: series sources toward the amplifier, currents into the return side
vdm_p gate_p sump dc 0 ac 0
vdm_n gate_n sumn dc 0 ac 0
idm_p vss sump dc 0 ac 0
idm_n vss sumn dc 0 ac 0

.csparam supply={vdd}

.control
save v(sump) v(sumn) v(gate_p) v(gate_n) v(outp) v(outn) v(v3) i(vdm_p) i(vdm_n)

* states: accumulate (P = 1), accumulate with ch across cint, cint alone, ch across cint (P = 1), sampling
* with cm1, and the hold with cm2, where the refresh capacitors sit beside the sense capacitors
let high = supply
set high = "$&high"
set line_levels = ( 1m 1m 1e15 1e15 1e15 1e15 )
set half_levels = ( 1e15 1m 1e15 1m 1e15 1e15 )
set adc_levels = ( 1e15 1e15 1e15 1e15 1m 1m )
set cm1_levels = ( 0 0 $high $high $high 0 )
set cm2_levels = ( $high $high 0 0 0 $high )
foreach state 1 2 3 4 5 6
  alter rline_p r=$line_levels[$state]
  alter rline_n r=$line_levels[$state]
  alter rch_in_p r=$half_levels[$state]
  alter rch_out_p r=$half_levels[$state]
  alter rch_in_n r=$half_levels[$state]
  alter rch_out_n r=$half_levels[$state]
  alter radc_p r=$adc_levels[$state]
  alter radc_n r=$adc_levels[$state]
  alter vcm1 dc=$cm1_levels[$state]
  alter vcm2 dc=$cm2_levels[$state]

  op
  let cm_error$state = ((v(outp) + v(outn)) / 2 - v(v3)) * 1e3
  print cm_error$state

  alter vdm_p ac=1
  alter vdm_n ac=-1
  ac dec 20 1k 100g
  set voltage = $curplot
  alter vdm_p ac=0
  alter vdm_n ac=0
  alter idm_p ac=1
  alter idm_n ac=-1
  ac dec 20 1k 100g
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
end
.endc
.end
