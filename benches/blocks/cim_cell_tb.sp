cim_cell write, read and plate charge

.param vdd=1.2
.temp 27
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../../build/netlist/cim_cell.spice
.options method=gear reltol=1e-4

* supply and held compute lines
vsupply vdd 0 {vdd}
vss vss 0 0
vcolp colp 0 {vdd/3}
vcoln coln 0 {vdd/3}

* unit capacitance in fF from the corner's MIM area capacitance, read back by the checks
vunit_cap unit_cap 0 {1e15 * (cap_carea * 2.2 * 2.2 + 40e-18 * 2 * (2.2 + 2.2))}

* row under test
xrow0 wl bl blb xd0 colp coln vdd vss cim_cell
rwl wl_drive wl 1k
vwl wl_drive 0 pwl(0 0 3n 0 3.1n {vdd} 5n {vdd} 5.1n 0
+ 7.5n 0 7.6n {vdd} 9.5n {vdd} 9.6n 0
+ 25n 0 25.1n {vdd} 27n {vdd} 27.1n 0
+ 29.5n 0 29.6n {vdd} 31.5n {vdd} 31.6n 0)
rxd0 xd_drive xd0 1k
vxd xd_drive 0 pwl(0 0 12n 0 12.1n {vdd} 18n {vdd} 18.1n 0
+ 34n 0 34.1n {vdd} 40n {vdd} 40.1n 0)

* other rows hold 0 and see the same activation
xrow1 vss bl blb xd1 colp coln vdd vss cim_cell
rxd1 xd_drive xd1 1k
xrow2 vss bl blb xd2 colp coln vdd vss cim_cell
rxd2 xd_drive xd2 1k
xrow3 vss bl blb xd3 colp coln vdd vss cim_cell
rxd3 xd_drive xd3 1k
xrow4 vss bl blb xd4 colp coln vdd vss cim_cell
rxd4 xd_drive xd4 1k
xrow5 vss bl blb xd5 colp coln vdd vss cim_cell
rxd5 xd_drive xd5 1k
xrow6 vss bl blb xd6 colp coln vdd vss cim_cell
rxd6 xd_drive xd6 1k
xrow7 vss bl blb xd7 colp coln vdd vss cim_cell
rxd7 xd_drive xd7 1k
xrow8 vss bl blb xd8 colp coln vdd vss cim_cell
rxd8 xd_drive xd8 1k
xrow9 vss bl blb xd9 colp coln vdd vss cim_cell
rxd9 xd_drive xd9 1k
xrow10 vss bl blb xd10 colp coln vdd vss cim_cell
rxd10 xd_drive xd10 1k
xrow11 vss bl blb xd11 colp coln vdd vss cim_cell
rxd11 xd_drive xd11 1k
xrow12 vss bl blb xd12 colp coln vdd vss cim_cell
rxd12 xd_drive xd12 1k
xrow13 vss bl blb xd13 colp coln vdd vss cim_cell
rxd13 xd_drive xd13 1k
xrow14 vss bl blb xd14 colp coln vdd vss cim_cell
rxd14 xd_drive xd14 1k
xrow15 vss bl blb xd15 colp coln vdd vss cim_cell
rxd15 xd_drive xd15 1k

* bit-line wiring
cbl bl 0 30f
cblb blb 0 30f

* precharge
vprecharge precharge_n 0 pwl(0 0 2n 0 2.1n {vdd} 5.5n {vdd} 5.6n 0
+ 7n 0 7.1n {vdd} 10n {vdd} 10.1n 0
+ 24n 0 24.1n {vdd} 27.5n {vdd} 27.6n 0
+ 29n 0 29.1n {vdd} 32n {vdd} 32.1n 0)
rprecharge precharge_n precharge_gate 1k
xprecharge_bl precharge_bl precharge_gate vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xprecharge_blb precharge_blb precharge_gate vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
rprecharge_bl precharge_bl bl 1k
rprecharge_blb precharge_blb blb 1k

* write drivers
vwrite_one write_one 0 pwl(0 0 2.2n 0 2.3n {vdd} 5.2n {vdd} 5.3n 0)
vwrite_zero write_zero 0 pwl(0 0 24.2n 0 24.3n {vdd} 27.2n {vdd} 27.3n 0)
rwrite_one write_one write_one_gate 1k
rwrite_zero write_zero write_zero_gate 1k
xwrite_blb write_blb write_one_gate vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwrite_bl write_bl write_zero_gate vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
rwrite_blb write_blb blb 1k
rwrite_bl write_bl bl 1k

* row under test starts at 0 and is written to 1
.ic v(xrow0.q)=0 v(xrow0.qb)={vdd}
+ v(xrow1.q)=0 v(xrow1.qb)={vdd}
+ v(xrow2.q)=0 v(xrow2.qb)={vdd}
+ v(xrow3.q)=0 v(xrow3.qb)={vdd}
+ v(xrow4.q)=0 v(xrow4.qb)={vdd}
+ v(xrow5.q)=0 v(xrow5.qb)={vdd}
+ v(xrow6.q)=0 v(xrow6.qb)={vdd}
+ v(xrow7.q)=0 v(xrow7.qb)={vdd}
+ v(xrow8.q)=0 v(xrow8.qb)={vdd}
+ v(xrow9.q)=0 v(xrow9.qb)={vdd}
+ v(xrow10.q)=0 v(xrow10.qb)={vdd}
+ v(xrow11.q)=0 v(xrow11.qb)={vdd}
+ v(xrow12.q)=0 v(xrow12.qb)={vdd}
+ v(xrow13.q)=0 v(xrow13.qb)={vdd}
+ v(xrow14.q)=0 v(xrow14.qb)={vdd}
+ v(xrow15.q)=0 v(xrow15.qb)={vdd}

.save v(vdd) v(unit_cap) v(wl) v(xd0) v(bl) v(blb) v(xrow0.q) v(xrow0.qb) v(xrow0.plate_p) v(xrow0.plate_n)
+ i(vsupply) i(vcolp) i(vcoln)
.tran 5p 46n

.control
run
let supply = v(vdd)[0]
let half = supply / 2
let cu = v(unit_cap)[0] * 1e-15
let unit_charge = cu * supply

* sentinels expose a measure that did not run
let q_after_write_one = -1
let q_after_read_one = -1
let q_after_write_zero = 2
let q_after_read_zero = 2
let split_read_one = 0
let split_read_zero = 0
let split_one_time = 1
let write_one_time = 1
let write_zero_time = 1
let split_zero_time = 1
let qb_bump_read_one = 2
let q_bump_read_zero = 2
let charge_p_on = 0
let charge_n_on = 0
let charge_p_off = 0
let charge_n_off = 0
let charge_p_zero_on = 1
let charge_n_zero_on = 1
let charge_p_zero_off = 1
let charge_n_zero_off = 1
let q_bump_compute = 2
let delay_p_on = 1
let delay_n_on = 0
let delay_p_off = 1
let delay_n_off = 0
let rise_p = 1
let fall_n = 1
let fall_p = 1
let rise_n = 1
let supply_charge_on = 0
let supply_charge_zero = 0

* write and read back
meas tran q_after_write_one find v(xrow0.q) at=6n
meas tran q_after_read_one find v(xrow0.q) at=11n
meas tran q_after_write_zero find v(xrow0.q) at=28n
meas tran q_after_read_zero find v(xrow0.q) at=33n
meas tran wl_write_one when v(wl)=half rise=1
meas tran wl_write_zero when v(wl)=half rise=3
meas tran write_one_time when v(xrow0.q)=half rise=1 from=2n
meas tran write_zero_time when v(xrow0.q)=half fall=1 from=24n
meas tran wl_read_one when v(wl)=half rise=2
meas tran wl_read_zero when v(wl)=half rise=4
let at_one = wl_read_one + 2n
let at_zero = wl_read_zero + 2n
let split_one = v(bl) - v(blb)
let split_zero = v(blb) - v(bl)
meas tran split_read_one find split_one at=at_one
meas tran split_read_zero find split_zero at=at_zero
meas tran split_one_time when split_one=0.1 rise=1 from=7n
meas tran split_zero_time when split_zero=0.1 rise=1 from=29n
meas tran qb_bump_read_one max v(xrow0.qb) from=7.5n to=10n
meas tran q_bump_read_zero max v(xrow0.q) from=29.5n to=32n

* plate charge into the held lines
meas tran charge_p_on integ i(vcolp) from=11.5n to=17.5n
meas tran charge_n_on integ i(vcoln) from=11.5n to=17.5n
meas tran charge_p_off integ i(vcolp) from=17.5n to=23.5n
meas tran charge_n_off integ i(vcoln) from=17.5n to=23.5n
meas tran charge_p_zero_on integ i(vcolp) from=33.5n to=39.5n
meas tran charge_n_zero_on integ i(vcoln) from=33.5n to=39.5n
meas tran charge_p_zero_off integ i(vcolp) from=39.5n to=45.5n
meas tran charge_n_zero_off integ i(vcoln) from=39.5n to=45.5n
meas tran q_low_compute min v(xrow0.q) from=11.5n to=23.5n
meas tran qb_high_compute max v(xrow0.qb) from=11.5n to=23.5n
meas tran q_high_compute_zero max v(xrow0.q) from=33.5n to=45.5n
let q_bump_compute = max(supply - q_low_compute, max(qb_high_compute, q_high_compute_zero))

* driver timing
meas tran delay_p_on trig v(xd0) val=half rise=1 targ v(xrow0.plate_p) val=half rise=1
meas tran delay_n_on trig v(xd0) val=half rise=1 targ v(xrow0.plate_n) val=half fall=1
meas tran delay_p_off trig v(xd0) val=half fall=1 targ v(xrow0.plate_p) val=half fall=1
meas tran delay_n_off trig v(xd0) val=half fall=1 targ v(xrow0.plate_n) val=half rise=1
let low = 0.1 * supply
let high = 0.9 * supply
meas tran rise_p trig v(xrow0.plate_p) val=low rise=1 targ v(xrow0.plate_p) val=high rise=1
meas tran fall_n trig v(xrow0.plate_n) val=high fall=1 targ v(xrow0.plate_n) val=low fall=1
meas tran fall_p trig v(xrow0.plate_p) val=high fall=1 targ v(xrow0.plate_p) val=low fall=1
meas tran rise_n trig v(xrow0.plate_n) val=low rise=1 targ v(xrow0.plate_n) val=high rise=1

* supply energy over one activation and return
meas tran supply_charge_on integ i(vsupply) from=11.5n to=23.5n
meas tran supply_charge_zero integ i(vsupply) from=33.5n to=45.5n

* figures
let unit_charge_fc = unit_charge * 1e15
let charge_p_on_fc = charge_p_on * 1e15
let charge_n_on_fc = charge_n_on * 1e15
let charge_p_off_fc = charge_p_off * 1e15
let charge_n_off_fc = charge_n_off * 1e15
let charge_error_on_pct = 100 * max(abs(charge_p_on / unit_charge - 1), abs(-charge_n_on / unit_charge - 1))
let charge_error_off_pct = 100 * max(abs(-charge_p_off / unit_charge - 1), abs(charge_n_off / unit_charge - 1))
let zero_charge_pct = 100 * max(max(abs(charge_p_zero_on), abs(charge_n_zero_on)), max(abs(charge_p_zero_off), abs(charge_n_zero_off))) / unit_charge
let split_read_one_mv = split_read_one * 1e3
let split_read_zero_mv = split_read_zero * 1e3
let write_one_ps = (write_one_time - wl_write_one) * 1e12
let write_zero_ps = (write_zero_time - wl_write_zero) * 1e12
let split_one_ps = (split_one_time - wl_read_one) * 1e12
let split_zero_ps = (split_zero_time - wl_read_zero) * 1e12
let qb_bump_read_one_mv = qb_bump_read_one * 1e3
let q_bump_read_zero_mv = q_bump_read_zero * 1e3
let q_bump_compute_mv = q_bump_compute * 1e3
let delay_p_on_ps = delay_p_on * 1e12
let delay_n_on_ps = delay_n_on * 1e12
let delay_p_off_ps = delay_p_off * 1e12
let delay_n_off_ps = delay_n_off * 1e12
let mismatch_on_ps = abs(delay_p_on - delay_n_on) * 1e12
let mismatch_off_ps = abs(delay_p_off - delay_n_off) * 1e12
let rise_p_ps = rise_p * 1e12
let fall_n_ps = fall_n * 1e12
let fall_p_ps = fall_p * 1e12
let rise_n_ps = rise_n * 1e12
let energy_activation_fj = -supply * supply_charge_on * 1e15
let energy_toggle_zero_fj = -supply * supply_charge_zero * 1e15

print unit_charge_fc charge_p_on_fc charge_n_on_fc charge_p_off_fc charge_n_off_fc
print charge_error_on_pct charge_error_off_pct zero_charge_pct
print q_after_write_one q_after_read_one q_after_write_zero q_after_read_zero write_one_ps write_zero_ps
print split_read_one_mv split_read_zero_mv split_one_ps split_zero_ps qb_bump_read_one_mv q_bump_read_zero_mv q_bump_compute_mv
print delay_p_on_ps delay_n_on_ps delay_p_off_ps delay_n_off_ps mismatch_on_ps mismatch_off_ps
print rise_p_ps fall_n_ps fall_p_ps rise_n_ps
print energy_activation_fj energy_toggle_zero_fj

* pass or fail
let failures = 0
if charge_error_on_pct > 1 or charge_error_off_pct > 1
  echo "FAIL plate charge off Cu*VDD by more than 1 %"
  let failures = failures + 1
end
if charge_p_on <= 0 or charge_n_on >= 0
  echo "FAIL plate charge signs"
  let failures = failures + 1
end
if zero_charge_pct > 0.1
  echo "FAIL charge from a row holding 0"
  let failures = failures + 1
end
if q_after_write_one < 0.9 * supply or q_after_write_zero > 0.1 * supply
  echo "FAIL write"
  let failures = failures + 1
end
if q_after_read_one < 0.9 * supply or q_after_read_zero > 0.1 * supply
  echo "FAIL read flips the cell"
  let failures = failures + 1
end
if split_one_ps > 2000 or split_zero_ps > 2000 or split_read_one_mv < 100 or split_read_zero_mv < 100
  echo "FAIL bit-line split below 100 mV after 2 ns"
  let failures = failures + 1
end
if mismatch_on_ps > 50 or mismatch_off_ps > 50
  echo "FAIL driver delay mismatch above 50 ps"
  let failures = failures + 1
end
if failures = 0
  echo "PASS cim_cell"
end
print failures
quit
.endc

.end
