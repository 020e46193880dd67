COSCA four-plane conversions

.include fixture.inc
.include sequencer.inc
.include stimulus/mac.inc
.options method=gear reltol=3e-3

.control
save v(vdd) v(adcp) v(adcn) v(outp) v(outn) v(valid) v(busy) v(bl) v(blb)
+ v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7)
+ v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
tran 100p 892n 0 250p uic
let vout = v(adcp) - v(adcn)
let bitline = v(bl) - v(blb)
let half = vecmax(v(vdd)) / 2

* read-back, on the third word-line pulse of each row
let row = 0
while row < 16
  meas tran opened when v(wl$&row)=$&half rise=3
  let sensed = opened + 1.9n
  meas tran bit$&row find bitline at=$&sensed
  let row = row + 1
end

* held sums, at tick 14 of each hold
let count = 0
while count < 3
  let edge = count + 1
  meas tran held when v(valid)=$&half rise=$&edge
  let late = held + 35n
  meas tran held$&count find vout at=$&late
  let count = count + 1
end

* output swing over the conversions
meas tran first when v(busy)=$&half rise=1
meas tran out_high0 max v(outp) from=$&first to=892n
meas tran out_high1 max v(outn) from=$&first to=892n
meas tran out_low0 min v(outp) from=$&first to=892n
meas tran out_low1 min v(outn) from=$&first to=892n
.endc
.end
