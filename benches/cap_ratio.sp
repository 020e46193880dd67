cap_array group capacitances from an AC run, one bottom plate driven at a time

.include ../spice/cap_array.spice

vground vss 0 0

* plates at their working levels: summing side at vcmi, outputs at vcmo
vsumn sumn 0 dc {vdd/3}
vsump sump 0 dc {vdd/3}
vhalf_in_p half_in_p 0 dc {vdd/3}
vhalf_in_n half_in_n 0 dc {vdd/3}
voutp outp 0 dc {vdd/2} ac 0
voutn outn 0 dc {vdd/2} ac 0
vhalf_out_p half_out_p 0 dc {vdd/2} ac 0
vhalf_out_n half_out_n 0 dc {vdd/2} ac 0

xarray sumn outp sump outn half_in_p half_out_p half_in_n half_out_n vss cap_array

* every other plate sits at AC ground, so the current into a group's top plate is its own capacitance
.control
let omega = 2*pi*1e6

alter @voutp[acmag] = 1
ac lin 1 1meg 1meg
let c_cint_p_ff = abs(imag(i(vsumn)))/omega*1e15
echo "c_cint_p_ff = $&c_cint_p_ff"
alter @voutp[acmag] = 0

alter @voutn[acmag] = 1
ac lin 1 1meg 1meg
let c_cint_n_ff = abs(imag(i(vsump)))/omega*1e15
echo "c_cint_n_ff = $&c_cint_n_ff"
alter @voutn[acmag] = 0

alter @vhalf_out_p[acmag] = 1
ac lin 1 1meg 1meg
let c_ch_p_ff = abs(imag(i(vhalf_in_p)))/omega*1e15
echo "c_ch_p_ff = $&c_ch_p_ff"
alter @vhalf_out_p[acmag] = 0

alter @vhalf_out_n[acmag] = 1
ac lin 1 1meg 1meg
let c_ch_n_ff = abs(imag(i(vhalf_in_n)))/omega*1e15
echo "c_ch_n_ff = $&c_ch_n_ff"
.endc
.end
