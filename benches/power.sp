COSCA active power

.include fixture.inc
.include sequencer_cells.inc
.include stimulus/power.inc
.options method=gear reltol=1e-3

* one four-plane conversion, reset to the end of the hold, at a 25 MHz bit clock; the kit-cell sequencer
* drives the column, so the charge of every switch gate and row line passes through vsupply
.control
save i(vsupply) v(vdd)
tran 50p 335n uic
meas tran supply avg i(vsupply) from=95n to=335n
let power_mw = -supply * vecmax(v(vdd)) * 1e3
print power_mw
.endc
.end
