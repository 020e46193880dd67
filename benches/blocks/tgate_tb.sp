tgate on-resistance, charge injection and leakage

* corner
.lib cornerMOSlv.lib mos_tt
.param vsupply=1.2
.temp 27

.include ../../build/netlist/tgate.spice
.options method=gear reltol=1e-4

vdd vdd 0 {vsupply}
vss vss 0 0

* on-resistance, three sizes, 1 mV across each switch
vsig sig 0 dc 0.6
voffset off 0 dc -1m
rctlon vdd ctlon 1k
ea1 a1x 0 sig 0 1
vm1 a1x a1 0
eb1 b1 off sig 0 1
x1 a1 b1 ctlon vdd vss tgate wn=4u wp=4u l=0.13u
ea2 a2x 0 sig 0 1
vm2 a2x a2 0
eb2 b2 off sig 0 1
x2 a2 b2 ctlon vdd vss tgate wn=20u wp=20u l=0.13u
ea3 a3x 0 sig 0 1
vm3 a3x a3 0
eb3 b3 off sig 0 1
x3 a3 b3 ctlon vdd vss tgate wn=30u wp=30u l=0.13u

* charge injection onto 365 fF, largest size, control from a cell output
vpulse pulse 0 pwl(0 0 0.2n 0 0.3n {vsupply} 5n {vsupply} 5.1n 0)
rctl pulse ctlq 1k
vq2 q2 0 dc 0.2
xq2 q2 h2 ctlq vdd vss tgate wn=30u wp=30u l=0.13u
ch2 h2 0 365f
vq4 q4 0 dc 0.4
xq4 q4 h4 ctlq vdd vss tgate wn=30u wp=30u l=0.13u
ch4 h4 0 365f
vq6 q6 0 dc 0.6
xq6 q6 h6 ctlq vdd vss tgate wn=30u wp=30u l=0.13u
ch6 h6 0 365f
vq10 q10 0 dc 1.0
xq10 q10 h10 ctlq vdd vss tgate wn=30u wp=30u l=0.13u
ch10 h10 0 365f

* off leakage, largest size, both directions
rctloff vss ctloff 1k
vhigh high 0 dc 1.0
vlow low 0 dc 0.2
vmh high highm 0
vml low lowm 0
xl1 highm lowm ctloff vdd vss tgate wn=30u wp=30u l=0.13u
vmh2 high highm2 0
vml2 low lowm2 0
xl2 lowm2 highm2 ctloff vdd vss tgate wn=30u wp=30u l=0.13u

.control
op
let leak_forward = abs(i(vmh))
let leak_reverse = abs(i(vmh2))
if leak_forward > leak_reverse
  let leak_max = leak_forward
else
  let leak_max = leak_reverse
end
echo "leak_off_max = $&leak_max"

dc vsig 0.2 1.0 0.01
let ron1 = 1m/abs(i(vm1))
let ron2 = 1m/abs(i(vm2))
let ron3 = 1m/abs(i(vm3))
let ron_max_small = vecmax(ron1)
let ron_max_medium = vecmax(ron2)
let ron_max_large = vecmax(ron3)
let ron_06_small = ron1[40]
let ron_06_medium = ron2[40]
let ron_06_large = ron3[40]
let ron_04_small = ron1[20]
echo "ron_max_4u_4u = $&ron_max_small"
echo "ron_max_20u_20u = $&ron_max_medium"
echo "ron_max_30u_30u = $&ron_max_large"
echo "ron_0v6_4u_4u = $&ron_06_small"
echo "ron_0v6_20u_20u = $&ron_06_medium"
echo "ron_0v6_30u_30u = $&ron_06_large"
echo "ron_0v4_4u_4u = $&ron_04_small"

* sizes proposed for the integrator, pass limits at the slow corner
if ron_04_small <= 1.5k
  echo "ron_4u_4u_at_0v4_below_1k5: pass"
else
  echo "ron_4u_4u_at_0v4_below_1k5: fail"
end
if ron_max_medium <= 1.5k
  echo "ron_20u_20u_below_1k5: pass"
else
  echo "ron_20u_20u_below_1k5: fail"
end
if ron_max_large <= 1k
  echo "ron_30u_30u_below_1k: pass"
else
  echo "ron_30u_30u_below_1k: fail"
end

tran 10p 10n
let level_high = 0.9*v(vdd)[0]
let level_low = 0.1*v(vdd)[0]
meas tran ctlb_fall trig v(xq6.ctlb) val=$&level_high fall=1 targ v(xq6.ctlb) val=$&level_low fall=1
meas tran ctlb_rise trig v(xq6.ctlb) val=$&level_low rise=1 targ v(xq6.ctlb) val=$&level_high rise=1
meas tran ctl_fall trig v(ctlq) val=$&level_high fall=1 targ v(ctlq) val=$&level_low fall=1
meas tran h2_on find v(h2) at=4.9n
meas tran h2_off find v(h2) at=9n
meas tran h4_on find v(h4) at=4.9n
meas tran h4_off find v(h4) at=9n
meas tran h6_on find v(h6) at=4.9n
meas tran h6_off find v(h6) at=9n
meas tran h10_on find v(h10) at=4.9n
meas tran h10_off find v(h10) at=9n
let step_02 = h2_off - h2_on
let step_04 = h4_off - h4_on
let step_06 = h6_off - h6_on
let step_10 = h10_off - h10_on
let charge_06 = 365f*step_06
echo "edge_ctl_fall = $&ctl_fall"
echo "edge_ctlb_fall = $&ctlb_fall"
echo "edge_ctlb_rise = $&ctlb_rise"
echo "injection_step_0v2 = $&step_02"
echo "injection_step_0v4 = $&step_04"
echo "injection_step_0v6 = $&step_06"
echo "injection_step_1v0 = $&step_10"
echo "injection_charge_0v6 = $&charge_06"
.endc
.end
