COSCA one conversion of given weights and activations

.include fixture.inc
.include sequencer.inc
.include ../build/convert/convert.inc
.options method=gear reltol=3e-3

.control
save v(vdd) v(adcp) v(adcn) v(ph_s) v(bl) v(blb)
+ v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7)
+ v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
let stop = convert_stop
tran 100p $&stop 0 250p uic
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

* held sum, 2 ns after ph_s opens
meas tran opened when v(ph_s)=$&half fall=1
let after = opened + 2n
meas tran held0 find vout at=$&after
.endc
.end
