COSCA wake-up after a short power-down

.include fixture.inc
.include sequencer.inc
.include stimulus/wake.inc
.options method=gear reltol=1e-3

* every node starts at 0 V, and pd is released 31 ns after the supply ramp, so the adc capacitors start at 0 V
.control
save v(vdd) v(outp) v(outn) v(adcp) v(adcn) v(valid) v(pd) v(cm1) v(ph_s) v(ph_a) v(ph_c)
tran 100p 857n uic
.endc

.include wake_readings.inc
.end
