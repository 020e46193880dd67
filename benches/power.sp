COSCA active power

.include fixture.inc
.include stimulus/power.inc
.options method=gear reltol=1e-3

* two four-plane conversions back to back at a 25 MHz bit clock
.control
save i(vsupply) v(vdd)
tran 100p 575n uic
meas tran supply avg i(vsupply) from=95n to=575n
let power_mw = -supply * vecmax(v(vdd)) * 1e3
print power_mw
.endc
.end
