COSCA single-plane transfer

.include fixture.inc
.include sequencer.inc
.include stimulus/inl.inc
.options method=gear reltol=3e-3

.control
save v(vdd) v(adcp) v(adcn) v(valid) v(xcolumn.xopen.colp) v(xcolumn.xopen.coln)
tran 100p 2132n 0 250p uic
let vout = v(adcp) - v(adcn)
let half = vecmax(v(vdd)) / 2
let count = 0
while count < 17
  let edge = count + 1
  meas tran held when v(valid)=$&half rise=$&edge
  let late = held + 35n
  let ended = held + 37n
  meas tran level$&count find vout at=$&late
  meas tran line_low$&count min v(xcolumn.xopen.colp) from=$&held to=$&ended
  meas tran line_lown$&count min v(xcolumn.xopen.coln) from=$&held to=$&ended
  let count = count + 1
end
.endc
.end
