COSCA single-plane transfer

.include fixture.inc
.include stimulus/inl.inc
.options method=gear reltol=1e-4

.control
save v(vdd) v(adcp) v(adcn) v(valid) v(xcolumn.colp) v(xcolumn.coln)
tran 20p 2122n
let half = vecmax(v(vdd)) / 2
let count = 0
while count < 17
  let edge = count + 1
  meas tran held when v(valid)=$&half rise=$&edge
  let late = held + 35n
  let ended = held + 37n
  meas tran level$&count find v(adcp,adcn) at=$&late
  meas tran line_low$&count min v(xcolumn.colp) from=$&held to=$&ended
  meas tran line_lown$&count min v(xcolumn.coln) from=$&held to=$&ended
  let count = count + 1
end
.endc
.end
