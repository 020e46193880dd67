COSCA eight four-plane conversions

.include fixture.inc
.include sequencer.inc
.include stimulus/mac_long.inc
.options method=gear reltol=3e-3

.control
save v(vdd) v(adcp) v(adcn) v(outp) v(outn) v(valid) v(busy) v(bl) v(blb) v(ph_s) v(ph_a) v(ph_c)
+ v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7)
+ v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
tran 100p 2097n 0 250p uic
let vout = v(adcp) - v(adcn)
let bitline = v(bl) - v(blb)
let vamp = v(outp) - v(outn)
let cm = (v(outp) + v(outn) - v(vdd)) / 2
let half = vecmax(v(vdd)) / 2

* read-back, on the third word-line pulse of each row
let row = 0
while row < 16
  meas tran opened when v(wl$&row)=$&half rise=3
  let sensed = opened + 1.9n
  meas tran bit$&row find bitline at=$&sensed
  let row = row + 1
end

* held sums, 2 ns after ph_s opens, against the adc capacitors and the outputs 1 ns before
let count = 0
while count < 8
  let edge = count + 1
  meas tran opened when v(ph_s)=$&half fall=$&edge
  let after = opened + 2n
  let before = opened - 1n
  meas tran held$&count find vout at=$&after
  meas tran tracked$&count find vout at=$&before
  meas tran output$&count find vamp at=$&before
  let ahead = opened - 0.2n
  meas tran cm_s$&count find cm at=$&ahead
  let count = count + 1
end

* output common mode 0.2 ns before ph_a and ph_c fall, as their switches start to open
let count = 0
while count < 32
  let edge = count + 1
  meas tran opened when v(ph_a)=$&half fall=$&edge
  let ahead = opened - 0.2n
  meas tran cm_a$&count find cm at=$&ahead
  meas tran opened when v(ph_c)=$&half fall=$&edge
  let ahead = opened - 0.2n
  meas tran cm_c$&count find cm at=$&ahead
  let count = count + 1
end

* output swing over the conversions
meas tran first when v(busy)=$&half rise=1
meas tran out_high0 max v(outp) from=$&first to=2097n
meas tran out_high1 max v(outn) from=$&first to=2097n
meas tran out_low0 min v(outp) from=$&first to=2097n
meas tran out_low1 min v(outn) from=$&first to=2097n
.endc
.end
