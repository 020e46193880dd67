COSCA single-plane transfer

.include fixture.inc
.include sequencer.inc
.include stimulus/inl.inc
.options method=gear reltol=3e-3

.control
save v(vdd) v(adcp) v(adcn) v(outp) v(outn) v(valid) v(ph_s) v(ph_a) v(ph_c)
+ v(xcolumn.xopen.colp) v(xcolumn.xopen.coln)
tran 100p 2137n 0 250p uic
let vout = v(adcp) - v(adcn)
let vamp = v(outp) - v(outn)
let cm = (v(outp) + v(outn) - v(vdd)) / 2
let half = vecmax(v(vdd)) / 2

* the held sample, 2 ns after ph_s opens, against the adc capacitors and the outputs 1 ns before
let count = 0
while count < 17
  let edge = count + 1
  meas tran opened when v(ph_s)=$&half fall=$&edge
  let after = opened + 2n
  let before = opened - 1n
  meas tran level$&count find vout at=$&after
  meas tran tracked$&count find vout at=$&before
  meas tran output$&count find vamp at=$&before
  let ahead = opened - 0.2n
  meas tran cm_s$&count find cm at=$&ahead
  meas tran held when v(valid)=$&half rise=$&edge
  let ended = held + 37n
  meas tran line_low$&count min v(xcolumn.xopen.colp) from=$&held to=$&ended
  meas tran line_lown$&count min v(xcolumn.xopen.coln) from=$&held to=$&ended
  meas tran opened when v(ph_a)=$&half fall=$&edge
  let ahead = opened - 0.2n
  meas tran cm_a$&count find cm at=$&ahead
  meas tran opened when v(ph_c)=$&half fall=$&edge
  let ahead = opened - 0.2n
  meas tran cm_c$&count find cm at=$&ahead
  let count = count + 1
end
.endc
.end
