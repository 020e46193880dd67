switch leaves: on-resistance at VDD/2 and the sampling switch's pedestal over the single-plane range

.include ../build/netlist/tgate_4.spice
.include ../build/netlist/tgate_20.spice
.include ../build/netlist/sample_switch.spice

vsupply vdd 0 {vdd}
vground vss 0 0

* on-resistance: 1 mV across each closed switch at VDD/2, controls high through 1 kOhm like a cell output
vmid mid 0 {vdd/2}
vlow low 0 {vdd/2 - 1m}
rhigh vdd high 1k
rlow vss off 1k
vm4 mid a4 0
x4 a4 low high vdd vss tgate_4
vm20 mid a20 0
x20 a20 low high vdd vss tgate_20
vmboth mid aboth 0
xboth aboth low high high vdd vss sample_switch
vmnarrow mid anarrow 0
xnarrow anarrow low high off vdd vss sample_switch

* the 4 um gate passes levels near vcmi in the integrator, so it is also read there
vvcmi vcmi 0 {vdd/3}
vvcmi_low vcmi_low 0 {vdd/3 - 1m}
vm4_vcmi vcmi a4_vcmi 0
x4_vcmi a4_vcmi vcmi_low high vdd vss tgate_4

* pedestal: each end of the single-plane range through 200 Ohm onto a 0.5 pF kit mim, with the hold's
* timing: ph_l falls at the end of tick 5 and ph_s at the end of tick 14
vbottom bottom 0 {vdd/2 - 0.2}
vtop top 0 {vdd/2 + 0.2}
rbottom bottom in_bottom 200
rtop top in_top 200
vph_l ph_l_src 0 pwl(0 {vdd} 15n {vdd} 15.1n 0)
vph_s ph_s_src 0 pwl(0 {vdd} 37.5n {vdd} 37.6n 0)
rph_l_bottom ph_l_src ph_l_bottom 1k
rph_s_bottom ph_s_src ph_s_bottom 1k
rph_l_top ph_l_src ph_l_top 1k
rph_s_top ph_s_src ph_s_top 1k
xbottom in_bottom held_bottom ph_s_bottom ph_l_bottom vdd vss sample_switch
xtop in_top held_top ph_s_top ph_l_top vdd vss sample_switch
xadc_bottom held_bottom vss cap_cmim w=18.2u l=18.2u
xadc_top held_top vss cap_cmim w=18.2u l=18.2u

.options method=gear reltol=1e-4

.control
op
echo "dv_ron = 1e-3"
let current_4 = abs(i(vm4))
let current_20 = abs(i(vm20))
let current_both = abs(i(vmboth))
let current_narrow = abs(i(vmnarrow))
let current_4_vcmi = abs(i(vm4_vcmi))
echo "current_4 = $&current_4"
echo "current_20 = $&current_20"
echo "current_sample = $&current_both"
echo "current_narrow = $&current_narrow"
echo "current_4_vcmi = $&current_4_vcmi"

tran 10p 50n
meas tran held_bottom find v(held_bottom) at=48n
meas tran held_top find v(held_top) at=48n
meas tran level_bottom find v(bottom) at=48n
meas tran level_top find v(top) at=48n
.endc
.end
