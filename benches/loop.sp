COSCA integrator loop gain in each closed-loop state

.include ../spice/column.spice
.options method=gear reltol=1e-4

* one opened column with its own injection; four copies share the operating point
.subckt opened vdd vss bank_gate pd rst ph_l ph_a ph_c ph_p sel2r sel1r ph_s cm1 cm2 cm_init vdm=0 idm=0 vcm=0 icm=0
xmirror iref bank_gate vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcolumn vdd vss iref pd vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vdd vdd vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ outp outn adcp adcn
+ rst ph_l ph_a ph_c ph_p sel2r sel1r ph_s cm1 cm2 cm_init
+ sump gate_p sumn gate_n sense control vbn vcmo column_open
xadc_p adcp vss cap_cmim w=18.2u l=18.2u
xadc_n adcn vss cap_cmim w=18.2u l=18.2u

* dc paths with poles near 1 Hz: summing nodes to vcmi, the cmfb node to the outputs less the refresh level
vcmi vcmi vss {vdd/3}
rhold_p sump vcmi 1t
rhold_n sumn vcmi 1t
eshift_p outp shifted_p vcmo vbn 1
eshift_n outn shifted_n vcmo vbn 1
rshift_p shifted_p sense 2t
rshift_n shifted_n sense 2t

* balanced probes: series sources toward the amplifier, currents into the return side
vinj_p gate_p sump dc 0 ac {vdm}
vinj_n gate_n sumn dc 0 ac {-vdm}
iinj_p vss sump dc 0 ac {idm}
iinj_n vss sumn dc 0 ac {-idm}
vinj_cm control sense dc 0 ac {vcm}
iinj_cm vss sense dc 0 ac {icm}
.ends

* supply and the bank's reference branch
vsupply vdd 0 {vdd}
vbank bank 0 {vdd}
vground vss 0 0
ibank bank_gate 0 40u
xbank_ref bank_gate bank_gate bank bank sg13_lv_pmos w=16u l=1u ng=4 m=1 as=3.4p ad=3.4p ps=22.72u pd=22.72u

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
vpd pd 0 dc 0

xdm_voltage vdd vss bank_gate pd rst ph_l ph_a ph_c ph_p sel2r sel1r ph_s cm1 cm2 cm_init opened vdm=1
xdm_current vdd vss bank_gate pd rst ph_l ph_a ph_c ph_p sel2r sel1r ph_s cm1 cm2 cm_init opened idm=1
xcm_voltage vdd vss bank_gate pd rst ph_l ph_a ph_c ph_p sel2r sel1r ph_s cm1 cm2 cm_init opened vcm=1
xcm_current vdd vss bank_gate pd rst ph_l ph_a ph_c ph_p sel2r sel1r ph_s cm1 cm2 cm_init opened icm=1

.control
* states: accumulate (P = 1), accumulate with ch across cint, cint alone, ch across cint (P = 1), sampling
compose ph_a_state values 1 1 0 0 0
compose ph_c_state values 0 1 0 1 0
compose ph_l_state values 0 0 1 1 1
compose ph_p_state values 0 0 1 0 0
compose sel1r_state values 0 0 1 0 0
compose ph_s_state values 0 0 0 0 1
compose cm1_state values 0 0 1 1 1
compose cm2_state values 1 1 0 0 0
op
let high = v(vdd)
let state = 0
while state < 5
  let level = ph_a_state[state] * high
  alter vph_a dc=$&level
  let level = ph_c_state[state] * high
  alter vph_c dc=$&level
  let level = ph_l_state[state] * high
  alter vph_l dc=$&level
  let level = ph_p_state[state] * high
  alter vph_p dc=$&level
  let level = sel1r_state[state] * high
  alter vsel1r dc=$&level
  let level = ph_s_state[state] * high
  alter vph_s dc=$&level
  let level = cm1_state[state] * high
  alter vcm1 dc=$&level
  let level = cm2_state[state] * high
  alter vcm2 dc=$&level
  op
  let cm_error_mv = ((v(xdm_voltage.outp) + v(xdm_voltage.outn)) / 2 - v(xdm_voltage.vcmo)) * 1e3
  let cm_error$&state = cm_error_mv
  print cm_error$&state
  ac dec 20 10k 10g
  let tv = -(v(xdm_voltage.sump) - v(xdm_voltage.sumn)) / (v(xdm_voltage.gate_p) - v(xdm_voltage.gate_n))
  let forward = -(i(v.xdm_current.vinj_p) - i(v.xdm_current.vinj_n))
  let ti = (2 - forward) / forward
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let loopdb = db(loop)
  let phase = 180 + ph(loop) * 180 / pi
  meas ac ugf$&state when loopdb=0 fall=1
  meas ac pm$&state find phase at=ugf$&state
  meas ac gain$&state find loopdb at=10k
  let tv = -v(xcm_voltage.sense) / v(xcm_voltage.control)
  let forward = -i(v.xcm_current.vinj_cm)
  let ti = (1 - forward) / forward
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let loopdb = db(loop)
  let phase = 180 + ph(loop) * 180 / pi
  meas ac cm_ugf$&state when loopdb=0 fall=1
  meas ac cm_pm$&state find phase at=cm_ugf$&state
  let state = state + 1
end
.endc
.end
