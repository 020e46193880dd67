COSCA model parameters: the sampling switch's pedestal on the adc capacitor

.options method=gear reltol=1e-4

vsupply vdd 0 {vdd}
vground vss 0 0

* ph_s and ph_l as in the hold, through 1 kOhm like the sequencer's outputs
vph_s source_s 0 pwl(0 0 1n 0 1.05n {vdd} 38.5n {vdd} 38.55n 0)
vph_l source_l 0 pwl(0 0 1n 0 1.05n {vdd} 16n {vdd} 16.05n 0)
rph_s source_s ph_s 1k
rph_l source_l ph_l 1k
cw_ph_s ph_s vss 15f
cw_ph_l ph_l vss 15f

* three outputs about vcmo, each from 200 Ohm with the output wire, onto an adc capacitor at 0 V
vlevel0 level0_source 0 {vdd/2 - 0.2}
vlevel1 level1_source 0 {vdd/2}
vlevel2 level2_source 0 {vdd/2 + 0.2}
rlevel0 level0_source out0 200
rlevel1 level1_source out1 200
rlevel2 level2_source out2 200
cw_out0 out0 vss 20f
cw_out1 out1 vss 20f
cw_out2 out2 vss 20f
xswitch0 out0 adc0 ph_s ph_l vdd vss sample_switch
xswitch1 out1 adc1 ph_s ph_l vdd vss sample_switch
xswitch2 out2 adc2 ph_s ph_l vdd vss sample_switch
xadc0 adc0 vss cap_cmim w=18.2u l=18.2u
xadc1 adc1 vss cap_cmim w=18.2u l=18.2u
xadc2 adc2 vss cap_cmim w=18.2u l=18.2u
cw_adc0 adc0 vss 10f
cw_adc1 adc1 vss 10f
cw_adc2 adc2 vss 10f

.control
save v(adc0) v(adc1) v(adc2)
tran 10p 42n uic
foreach level 0 1 2
  meas tran before$level find v(adc$level) at=38n
  meas tran after$level find v(adc$level) at=41n
  let pedestal$level = after$level - before$level
  print pedestal$level
end
.endc
.end
