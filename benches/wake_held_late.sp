COSCA wake-up after a long power-down, released late in the clock period, into the datasheet's ADC load

.include fixture_unloaded.inc
.include sequencer_aon.inc
.include stimulus/wake_held_late.inc
.options method=gear reltol=1e-3

* the datasheet's 0.5 pF per side at every corner, where the kit mim capacitors of the other testbenches reach
* 0.55 pF with worst-case capacitors
cadc_p adcp vss 0.5p
cadc_n adcn vss 0.5p

* as in wake_held, the run starts from the operating point with the supply up and pd high
.control
save v(vdd) v(outp) v(outn) v(adcp) v(adcn) v(valid) v(pd) v(cm1) v(ph_s) v(ph_a) v(ph_c)
tran 100p 857n
.endc

.include wake_readings.inc
.end
