cim_array charge of each row onto the compute lines

.options method=gear reltol=1e-4

* supply; the lines held at vcmi, as the integrator's summing nodes hold them
vsupply vdd 0 {vdd}
vground vss 0 0
vcolp colp 0 {vdd/3}
vcoln coln 0 {vdd/3}

xarray wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl blb
+ xd0 xd1 xd2 xd3 xd4 xd5 xd6 xd7 xd8 xd9 xd10 xd11 xd12 xd13 xd14 xd15 colp coln vdd vss cim_array

* every row written to 1 at once, the bit lines held through the write drivers' impedance
vbl bl_drive 0 {vdd}
rbl bl_drive bl 50
vblb blb_drive 0 0
rblb blb_drive blb 50
vwl wl_drive 0 pwl(0 0 0.5n 0 0.6n {vdd} 2.5n {vdd} 2.6n 0)
rwl0 wl_drive wl0 1k
rwl1 wl_drive wl1 1k
rwl2 wl_drive wl2 1k
rwl3 wl_drive wl3 1k
rwl4 wl_drive wl4 1k
rwl5 wl_drive wl5 1k
rwl6 wl_drive wl6 1k
rwl7 wl_drive wl7 1k
rwl8 wl_drive wl8 1k
rwl9 wl_drive wl9 1k
rwl10 wl_drive wl10 1k
rwl11 wl_drive wl11 1k
rwl12 wl_drive wl12 1k
rwl13 wl_drive wl13 1k
rwl14 wl_drive wl14 1k
rwl15 wl_drive wl15 1k

* rows driven one at a time, 4 ns apart, each for 2 ns
vxd0 xd_drive0 0 pulse(0 {vdd} 4n 0.1n 0.1n 2n 100n)
vxd1 xd_drive1 0 pulse(0 {vdd} 8n 0.1n 0.1n 2n 100n)
vxd2 xd_drive2 0 pulse(0 {vdd} 12n 0.1n 0.1n 2n 100n)
vxd3 xd_drive3 0 pulse(0 {vdd} 16n 0.1n 0.1n 2n 100n)
vxd4 xd_drive4 0 pulse(0 {vdd} 20n 0.1n 0.1n 2n 100n)
vxd5 xd_drive5 0 pulse(0 {vdd} 24n 0.1n 0.1n 2n 100n)
vxd6 xd_drive6 0 pulse(0 {vdd} 28n 0.1n 0.1n 2n 100n)
vxd7 xd_drive7 0 pulse(0 {vdd} 32n 0.1n 0.1n 2n 100n)
vxd8 xd_drive8 0 pulse(0 {vdd} 36n 0.1n 0.1n 2n 100n)
vxd9 xd_drive9 0 pulse(0 {vdd} 40n 0.1n 0.1n 2n 100n)
vxd10 xd_drive10 0 pulse(0 {vdd} 44n 0.1n 0.1n 2n 100n)
vxd11 xd_drive11 0 pulse(0 {vdd} 48n 0.1n 0.1n 2n 100n)
vxd12 xd_drive12 0 pulse(0 {vdd} 52n 0.1n 0.1n 2n 100n)
vxd13 xd_drive13 0 pulse(0 {vdd} 56n 0.1n 0.1n 2n 100n)
vxd14 xd_drive14 0 pulse(0 {vdd} 60n 0.1n 0.1n 2n 100n)
vxd15 xd_drive15 0 pulse(0 {vdd} 64n 0.1n 0.1n 2n 100n)
rxd0 xd_drive0 xd0 1k
rxd1 xd_drive1 xd1 1k
rxd2 xd_drive2 xd2 1k
rxd3 xd_drive3 xd3 1k
rxd4 xd_drive4 xd4 1k
rxd5 xd_drive5 xd5 1k
rxd6 xd_drive6 xd6 1k
rxd7 xd_drive7 xd7 1k
rxd8 xd_drive8 xd8 1k
rxd9 xd_drive9 xd9 1k
rxd10 xd_drive10 xd10 1k
rxd11 xd_drive11 xd11 1k
rxd12 xd_drive12 xd12 1k
rxd13 xd_drive13 xd13 1k
rxd14 xd_drive14 xd14 1k
rxd15 xd_drive15 xd15 1k

.control
save i(vcolp) i(vcoln)
tran 10p 68n

* the charge of each rising row drive, from just before its edge to the next row's window
let row = 0
while row < 16
  let start = 3.9n + row * 4n
  let stop = start + 2n
  meas tran charge_p$&row integ i(vcolp) from=$&start to=$&stop
  meas tran charge_n$&row integ i(vcoln) from=$&start to=$&stop
  let row = row + 1
end
.endc
.end
