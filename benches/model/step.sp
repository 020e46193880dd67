COSCA model parameters: slew of a full-plane step in the frozen accumulate state (P = 1)

.include frozen.inc
.options method=gear reltol=1e-4 rshunt=1e12

* the first eight rows leave the output at R, then all sixteen take it to R + 16 LSB
vfirst_p first_source_p 0 pwl(0 {vdd} 2n {vdd} 2.05n 0 40n 0 40.05n {vdd})
vsecond_p second_source_p 0 pwl(0 0 40n 0 40.05n {vdd})
vfirst_n first_source_n 0 pwl(0 0 2n 0 2.05n {vdd} 40n {vdd} 40.05n 0)
vsecond_n second_source_n 0 pwl(0 {vdd} 40n {vdd} 40.05n 0)

.control
save v(outp) v(outn)
let high = supply
set high = "$&high"
alter vph_a dc=$high
alter vcm2 dc=$high
tran 10p 150n
let vout = v(outp) - v(outn)
let slope = deriv(vout)
meas tran rising max slope from=40n to=60n
meas tran falling min slope from=40n to=60n
meas tran before find vout at=39n
meas tran after find vout at=148n
let step = after - before
print step
.endc
.end
