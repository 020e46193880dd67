COSCA wake-up after a long power-down

.include fixture.inc
.include sequencer_aon.inc
.include stimulus/wake_held.inc
.options method=gear reltol=1e-3

* the run starts from the operating point with the supply up and pd high, where leakage has set every node
* that power-down leaves floating (the outputs and the adc capacitors among them). The sequencer's always-on
* part is kit cells, so the isolation gates hold the controls at their power-down levels there
.control
save v(vdd) v(outp) v(outn) v(adcp) v(adcn) v(valid) v(pd) v(cm1) v(ph_s) v(ph_a) v(ph_c)
tran 100p 857n
.endc

.include wake_readings.inc
.end
