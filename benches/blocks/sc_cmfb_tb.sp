sc_cmfb wake-up and refresh

* corner
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vsupply=1.2
.temp 27

.include ../../build/netlist/sc_cmfb.spice
.options method=gear reltol=1e-4

.param tick=2.5n
.param edge=100p
.param high={vsupply}

vdd vdd 0 {vsupply}
vss vss 0 0

* references with ladder and bias-line impedance
vcmo_source cmo_source 0 0.6
rcmo cmo_source vcmo 1k
vbias_source bias_source 0 0.42
rbias bias_source vbias 5k
cbias vbias 0 200f

* sequencer outputs through 1 kOhm, as the sequencing table runs them: cm_init for 4 ticks, then the wake-up's
* refresh pairs, which swap cm1 and cm2 every second tick (cm1 in tick 4, 7 to 8, 11 to 12, ..., 31; cm2 in
* 5 to 6, 9 to 10, ..., 29 to 30), then one refresh per 16-tick period (cm1 in ticks 0 to 6, cm2 in 8 to 14)
vinit init_source 0 pulse(0 {high} 0 {edge} {edge} {4*tick-edge} 1 1)
rinit init_source cm_init 1k
* cm1's single ticks 4 and 31 (the last runs on into the first period's cm1), its pairs from 7 to 28
vcm1_ends cm1_ends 0 pwl(0 0 {4*tick} 0 {4*tick+edge} {high} {5*tick} {high} {5*tick+edge} 0
+ {31*tick} 0 {31*tick+edge} {high} {32*tick} {high} {32*tick+edge} 0)
vcm1_wake cm1_wake cm1_ends pulse(0 {high} {7*tick} {edge} {edge} {2*tick-edge} {4*tick} 6)
vcm1_run cm1_source cm1_wake pulse(0 {high} {32*tick} {edge} {edge} {7*tick-edge} {16*tick})
rcm1 cm1_source cm1 1k
vcm2_wake cm2_wake 0 pulse(0 {high} {5*tick} {edge} {edge} {2*tick-edge} {4*tick} 7)
vcm2_run cm2_source cm2_wake pulse(0 {high} {40*tick} {edge} {edge} {7*tick-edge} {16*tick})
rcm2 cm2_source cm2 1k

x1 vdd vss outp outn vcmfb vcmo vbias cm1 cm2 cm_init sc_cmfb
* gives vcmfb a DC path for the operating point, 60 us time constant
rleak1 vcmfb vbias 1g

* bench-only OTA common-mode model: vout_cm = 0.6 - 1.5 (vcmfb - vbias), 5 ns, starts 100 mV high
bcm cm_drive 0 v = 0.6 - 1.5*(v(vcmfb) - v(vbias))
rcm cm_drive cm_model 1k
ccm cm_model 0 5p
* CM control gates of the OTA
cgate vcmfb 0 10f
* differential output of +-0.2 V stepping twice per period, 1 kOhm output resistance into the 0.5 pF sampling load
vdiff diff 0 pulse(-0.4 0.4 {35*tick} 1n 1n {8*tick-1n} {16*tick})
ep outp_drive 0 vol = 'v(cm_model) + v(diff)/2'
en outn_drive 0 vol = 'v(cm_model) - v(diff)/2'
rp outp_drive outp 1k
rn outn_drive outn 1k
cp outp 0 500f
cn outn 0 500f
.ic v(cm_model)=0.7 v(outp)=0.7 v(outn)=0.7 v(vcmfb)=0.42

* output loading, controls held: cm2 closed, then cm1 closed, differential drive
x2 vdd vss outp_ac2 outn_ac2 vcmfb2 cmo_source bias_source vss vdd vss sc_cmfb
rleak2 vcmfb2 bias_source 1g
vacp2 outp_ac2 0 dc 0.6 ac 1
vacn2 outn_ac2 0 dc 0.6 ac 1 180
x3 vdd vss outp_ac3 outn_ac3 vcmfb3 cmo_source bias_source vdd vss vss sc_cmfb
rleak3 vcmfb3 bias_source 1g
vacp3 outp_ac3 0 dc 0.6 ac 1
vacn3 outn_ac3 0 dc 0.6 ac 1 180

.control
save v(outp) v(outn) v(vcmfb) v(vbias) v(cm_model) i(vacp2) i(vacp3)
tran 10p 480n uic
let cm = (v(outp) + v(outn))/2
let cm_error = cm - 0.6
meas tran cm_error_start find cm_error at=0.5n
meas tran cm_error_wake find cm_error at=80n
let cm_error_abs = abs(cm_error)
meas tran cm_error_peak_run max cm_error_abs from=80n to=480n
let settled = vector(10)
let k = 0
while k < 10
  let t_end = 80n + (k+1)*40n - 0.2n
  meas tran settled_one find cm_error at=$&t_end
  let settled[k] = abs(settled_one)
  let k = k + 1
end
let cm_error_settled_run = vecmax(settled)
echo "cm_error_start = $&cm_error_start"
echo "cm_error_wake = $&cm_error_wake"
echo "cm_error_settled_run = $&cm_error_settled_run"
echo "cm_error_peak_run = $&cm_error_peak_run"
if abs(cm_error_wake) <= 0.6m
  echo "cm_error_wake_below_0m6: pass"
else
  echo "cm_error_wake_below_0m6: fail"
end
if cm_error_settled_run <= 0.6m
  echo "cm_error_settled_run_below_0m6: pass"
else
  echo "cm_error_settled_run_below_0m6: fail"
end

ac lin 1 1meg 1meg
let load_cm2 = abs(imag(i(vacp2)))/(2*pi*1meg)
let load_cm1 = abs(imag(i(vacp3)))/(2*pi*1meg)
echo "load_output_cm2 = $&load_cm2"
echo "load_output_cm1 = $&load_cm1"
.endc
.end
