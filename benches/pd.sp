COSCA power-down current

.include fixture.inc
.include sequencer_cells.inc
.include stimulus/pd.inc
.options method=gear reltol=1e-3

* pd is high and clk stopped from the supply ramp on; the weights are written at 30 ns. vsupply feeds the
* column, iref's mirror and the sequencer with its header and always-on part; the bench's bit-line
* devices sit on the bench supply
.control
save i(vsupply) v(vdd) v(xsequencer.xcells.vdd_core)
tran 1n 600n uic
meas tran supply avg i(vsupply) from=400n to=600n
meas tran core_supply avg v(xsequencer.xcells.vdd_core) from=400n to=600n
let ipd_ua = -supply * 1e6
print ipd_ua core_supply
.endc
.end
