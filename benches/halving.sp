COSCA sum after the first halving

.include fixture.inc
.include sequencer.inc
.include stimulus/halving.inc
.options method=gear reltol=1e-3

* one-plane conversions with 0 and 16 rows; ch has shared with cint when ph_c falls, before the plane
.control
save v(vdd) v(outp) v(outn) v(ph_c)
tran 100p 300n uic
let vout = v(outp) - v(outn)
let half = vecmax(v(vdd)) / 2
let lsb = vecmax(v(vdd)) / 24
foreach conversion 1 2
  meas tran shared when v(ph_c)=$&half fall=$conversion
  let settled = shared + 1n
  meas tran halved$conversion find vout at=$&settled
  let against_r$conversion = (halved$conversion + 8 * lsb) / lsb
  print against_r$conversion
end
.endc
.end
