COSCA wake-up after power-down

.include fixture.inc
.include sequencer.inc
.include stimulus/wake.inc
.options method=gear reltol=1e-3

* the adc capacitors start at 0 V; pd is released at 51 ns, so the reading falls at 251 ns
.control
save v(vdd) v(outp) v(outn) v(adcp) v(adcn) v(valid)
tran 100p 500n uic
let vout = v(adcp) - v(adcn)
let half = vecmax(v(vdd)) / 2
meas tran plane0 find vout at=251n
meas tran outp_early find v(outp) at=251n
meas tran outn_early find v(outn) at=251n
meas tran held when v(valid)=$&half rise=3
let late = held + 36n
meas tran plane1 find vout at=$&late
meas tran outp_late find v(outp) at=$&late
meas tran outn_late find v(outn) at=$&late
let cm0 = (outp_early + outn_early) / 2
let cm1 = (outp_late + outn_late) / 2
print cm0 cm1
.endc
.end
