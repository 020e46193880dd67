COSCA full-plane settling

.include fixture.inc
.include sequencer.inc
.include stimulus/settle.inc
.options method=gear reltol=1e-4

* the clock runs at 5 ns ticks, so the accumulate lasts 35 ns after the driver edge
.control
save v(vdd) v(outp) v(outn) v(xd0)
tran 50p 340n uic
let half = vecmax(v(vdd)) / 2
meas tran edge when v(xd0)=$&half rise=1
let final = edge + 34n
print final
let vout = v(outp) - v(outn)
wrdata settle.txt vout
.endc
.end
