COSCA model parameters: loop gain, amplifier noise and ladder noise in the frozen states

.include frozen.inc
.options method=gear reltol=1e-4 rshunt=1e12

* rows at rest
vfirst_p first_source_p 0 dc 0
vsecond_p second_source_p 0 dc 0
vfirst_n first_source_n 0 dc {vdd}
vsecond_n second_source_n 0 dc {vdd}

.control
* noise analysis refuses KLU
option sparse
set wr_singlescale

* states: accumulate (P = 1), accumulate with ch across cint, cint alone, ch across cint (P = 1), sampling
let high = supply
set high = "$&high"
set ph_a_levels = ( $high $high 0 0 0 )
set ph_c_levels = ( 0 $high 0 $high 0 )
set ph_l_levels = ( 0 0 $high $high $high )
set ph_p_levels = ( 0 0 $high 0 0 )
set sel1r_levels = ( 0 0 $high 0 0 )
set ph_s_levels = ( 0 0 0 0 $high )
set cm1_levels = ( 0 0 $high $high $high )
set cm2_levels = ( $high $high 0 0 0 )
foreach state 1 2 3 4 5
  alter vph_a dc=$ph_a_levels[$state]
  alter vph_c dc=$ph_c_levels[$state]
  alter vph_l dc=$ph_l_levels[$state]
  alter vph_p dc=$ph_p_levels[$state]
  alter vsel1r dc=$sel1r_levels[$state]
  alter vph_s dc=$ph_s_levels[$state]
  alter vcm1 dc=$cm1_levels[$state]
  alter vcm2 dc=$cm2_levels[$state]

  op
  let cm_error$state = ((v(outp) + v(outn)) / 2 - v(vcmo)) * 1e3
  print cm_error$state

  * differential loop gain at the amplifier's inputs, amplifier gain and feedback factor
  alter vdm_p ac=1
  alter vdm_n ac=-1
  ac dec 20 1k 10g
  set voltage = $curplot
  alter vdm_p ac=0
  alter vdm_n ac=0
  alter idm_p ac=1
  alter idm_n ac=-1
  ac dec 20 1k 10g
  alter idm_p ac=0
  alter idm_n ac=0
  let tv = -({$voltage}.v(sump) - {$voltage}.v(sumn)) / ({$voltage}.v(gate_p) - {$voltage}.v(gate_n))
  let forward = -(i(vdm_p) - i(vdm_n))
  let ti = (2 - forward) / forward
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let loop_real = real(loop)
  let loop_imag = imag(loop)
  let amplifier = mag(({$voltage}.v(outp) - {$voltage}.v(outn)) / ({$voltage}.v(gate_p) - {$voltage}.v(gate_n)))
  let feedback = mag(({$voltage}.v(sump) - {$voltage}.v(sumn)) / ({$voltage}.v(outp) - {$voltage}.v(outn)))
  wrdata loop{$state}.txt loop_real loop_imag amplifier feedback

  * the amplifier's noise, referred to its differential input
  if $state ne 3
    alter vdm_p ac=1
    noise v(outp,outn) vdm_p dec 20 1k 10g
    alter vdm_p ac=0
    setplot previous
    wrdata noise{$state}.txt inoise_spectrum
  end
end

* ladder in the precharge state (3): tap noise of the R and 2R pairs, and the vcmo tap's noise against its impedance
alter vph_a dc=0
alter vph_c dc=0
alter vph_l dc=$high
alter vph_p dc=$high
alter vsel1r dc=$high
alter vph_s dc=0
alter vcm1 dc=$high
alter vcm2 dc=0
alter iladder ac=1
ac dec 20 1k 10g
alter iladder ac=0
let impedance = real(v(vcmo))
wrdata ladder_impedance.txt impedance
noise v(vcmo) iladder dec 20 1k 10g
setplot previous
wrdata ladder_noise.txt onoise_spectrum
noise v(xintegrator.ref2,xintegrator.ref4) iladder dec 20 1k 10g
setplot previous
wrdata ladder_r.txt onoise_spectrum
noise v(xintegrator.ref1,xintegrator.ref5) iladder dec 20 1k 10g
setplot previous
wrdata ladder_2r.txt onoise_spectrum
.endc
.end
