COSCA power-down current

.include fixture.inc
.include stimulus/pd.inc

* the sequencer again as kit cells on vdd, driven like the cosimulated one
.include sequencer_cells.inc
.options method=gear reltol=1e-3

* pd is high and clk stopped from the supply ramp on; the weights are written at 30 ns
.control
save i(vsupply) v(vdd)
tran 50p 600n uic
meas tran supply avg i(vsupply) from=400n to=600n
let ipd_ua = -supply * 1e6
print ipd_ua
.endc
.end
