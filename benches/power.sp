COSCA active power

.include fixture.inc
.include sequencer_cells.inc
.include stimulus/power.inc
.options method=gear reltol=3e-3

* one four-plane conversion, reset to the end of the hold, at a 25 MHz bit clock; the kit-cell sequencer
* drives the column, so the charge of every switch gate and row line passes through vsupply
* sequencer_mw is the share that enters the sequencer's cells, the charge of the controls they drive included;
* the load on the clk pin charges from the clock source and is in neither figure
.control
save i(vsupply) v(vdd) i(v.xsequencer.vsequencer)
tran 50p 335n uic
meas tran supply avg i(vsupply) from=95n to=335n
meas tran sequencer_supply avg i(v.xsequencer.vsequencer) from=95n to=335n
let power_mw = -supply * vecmax(v(vdd)) * 1e3
let sequencer_mw = sequencer_supply * vecmax(v(vdd)) * 1e3
print power_mw sequencer_mw
.endc
.end
