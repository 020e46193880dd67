* readings of the wake testbenches. Conversions run back to back, because one that follows idle periods holds a
* common mode about 0.02% off; the sixth, read 800 ns after release, is the reference, and the fifth shows how far
* it still moves. Every reading is on the outputs at the tick of the hold that the 200 ns reading falls in, while
* ph_s still tracks, so the sampling switch's pedestal does not enter
.control
let vamp = v(outp) - v(outn)
let cm = (v(outp) + v(outn) - v(vdd)) / 2
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(outp) v(outn) v(pd)
let half = vecmax(v(vdd)) / 2

* reading 200 ns after release, and where it falls in the first hold
meas tran release when v(pd)=$&half fall=1
let early = release + 200n
meas tran plane0 find vamp at=$&early
meas tran outp0 find v(outp) at=$&early
meas tran outn0 find v(outn) at=$&early
meas tran held when v(valid)=$&half rise=1
let into_hold = early - held
print into_hold

* the last two conversions, at the same time into their holds
meas tran held when v(valid)=$&half rise=5
let late = held + into_hold
meas tran plane1 find vamp at=$&late
meas tran outp1 find v(outp) at=$&late
meas tran outn1 find v(outn) at=$&late
* the slowest refresh, from the plane's cm1 to the first of the next reset period, since the hold does not refresh.
* The reset period before the plane refreshes every second tick, so the search starts in its last tick
let plane_start = held - 41.25n
meas tran refresh_first when v(cm1)=$&half rise=1 td=$&plane_start
meas tran refresh_second when v(cm1)=$&half rise=2 td=$&plane_start
meas tran held when v(valid)=$&half rise=6
let reference_at = held + into_hold
meas tran plane2 find vamp at=$&reference_at
meas tran outp2 find v(outp) at=$&reference_at
meas tran outn2 find v(outn) at=$&reference_at

* output common mode from 200 ns on: there, and 0.2 ns before ph_a, ph_c and ph_s fall in the later conversions
meas tran cm_early find cm at=$&early
let count = 0
while count < 5
  let edge = count + 1
  meas tran opened when v(ph_a)=$&half fall=$&edge td=$&early
  let ahead = opened - 0.2n
  meas tran cm_a$&count find cm at=$&ahead
  meas tran opened when v(ph_c)=$&half fall=$&edge td=$&early
  let ahead = opened - 0.2n
  meas tran cm_c$&count find cm at=$&ahead
  let count = count + 1
end
let count = 0
while count < 6
  let edge = count + 1
  meas tran opened when v(ph_s)=$&half fall=$&edge
  let ahead = opened - 0.2n
  meas tran cm_s$&count find cm at=$&ahead
  let count = count + 1
end

let cmo0 = (outp0 + outn0) / 2
let cmo1 = (outp1 + outn1) / 2
let cmo2 = (outp2 + outn2) / 2
let refresh_period = refresh_second - refresh_first
print cmo0 cmo1 cmo2 reference_at refresh_period
.endc
