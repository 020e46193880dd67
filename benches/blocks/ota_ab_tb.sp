ota_ab with bias_gen, integrator arrangement
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../../build/netlist/ota_ab.spice
.include ../../build/netlist/bias_gen.spice
.param vsup=1.2
.temp 27
.options method=gear reltol=1e-4

* supplies, ota current on its own branch
vdd vdd 0 {vsup}
vdd_ota vdd vdd_ota 0
vss vss 0 0

* reference current from a kit mirror; its diode sits on a separate supply
vref vdd_ref 0 {vsup}
iset gref 0 10u
xmref gref gref vdd_ref vdd_ref sg13_lv_pmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmout iref gref vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* power-down control
vpd pd_drive 0 dc 0
rpd pd_drive pd 1k

xbias vdd vss iref pd vbn vbnc vbpc v1 v2 v3 v4 v5 vtail bias_gen
xota vdd_ota vss inp inn outp outn vcmfb vtail vbn vbnc vbpc pd fvf fvf ota_ab

* bench-only common-mode loop standing in for the switched-capacitor cmfb;
* vkcm = 0 opens it so that vcmfb can be swept directly
vkcm kcm 0 dc 1
vcmoff cmoff 0 dc 0
bcm vcmfb 0 v=v(vbn)+v(cmoff)+v(kcm)*((v(outp)+v(outn))/2-v(v3))

* balanced loop probe between summing nodes and ota inputs
vstim stim 0 dc 0 ac 1
ezp inp sump stim 0 0.5
ezn inn sumn stim 0 -0.5
izp 0 inp dc 0 ac 0
izn 0 inn dc 0 ac 0
* gate leakage through 1 GOhm moves the inputs by a few mV only
rbp sump v2 1e9
rbn sumn v2 1e9

* integrating capacitors, 48 units each as one plate of equal area and perimeter
xcip outp sumn cap_cmim w=15.55u l=15.55u m=1
xcin outn sump cap_cmim w=15.55u l=15.55u m=1

* line capacitance on the summing nodes, driven through 1 kOhm with 100 ps edges
xcsp sump linep cap_cmim w=10.9u l=10.9u m=1
xcsn sumn linen cap_cmim w=10.9u l=10.9u m=1
rlinep linep drivep 1k
rlinen linen driven 1k
vdrivep drivep 0 pwl(0 0.6 5n 0.6 5.1n 0.194 40n 0.194 40.1n 1.006)
vdriven driven 0 pwl(0 0.6 5n 0.6 5.1n 1.006 40n 1.006 40.1n 0.194)

* output load, and the adc sampling capacitors switched in by resistor value
xclp outp vss cap_cmim w=9.95u l=9.95u m=1
xcln outn vss cap_cmim w=9.95u l=9.95u m=1
xcap outp adcp cap_cmim w=18.2u l=18.2u m=1
xcan outn adcn cap_cmim w=18.2u l=18.2u m=1
radcp adcp vss 1e15
radcn adcn vss 1e15

.control
set noaskquit
let fails = 0

* operating point
op
let vcm_out = (v(outp)+v(outn))/2
let vod_op = v(outp)-v(outn)
let vsup_v = v(vdd)
set vsup_s = $&vsup_v
let i_ota_ua = i(vdd_ota)*1e6
let i_bias_ua = (-i(vdd)-i(vdd_ota))*1e6
let cm_err_mv = (vcm_out-v(v3))*1000
echo "vcm_out = $&vcm_out"
echo "vod_op = $&vod_op"
echo "cm_err_mv = $&cm_err_mv"
echo "i_ota_ua = $&i_ota_ua"
echo "i_bias_ua = $&i_bias_ua"
if abs(cm_err_mv) > 10
  echo "cm_err_mv: FAIL (10 max)"
  let fails = fails + 1
end
if i_ota_ua > 300
  let fails = fails + 1
  echo "i_ota_ua: FAIL (300 max)"
else
  echo "i_ota_ua: pass (300 max)"
end

* pair split and headroom of the saturated devices
let i_m1_ua = abs(@n.xota.xm1.nsg13_lv_pmos[ids])*1e6
let i_m1a_ua = abs(@n.xota.xm1a.nsg13_lv_pmos[ids])*1e6
let i_m11_ua = abs(@n.xota.xm11.nsg13_lv_pmos[ids])*1e6
let i_m13_ua = abs(@n.xota.xm13.nsg13_lv_pmos[ids])*1e6
let pair_split_pct = (i_m1_ua/i_m1a_ua-1)*100
echo "i_m1_ua = $&i_m1_ua"
echo "i_m1a_ua = $&i_m1a_ua"
echo "pair_split_pct = $&pair_split_pct"
echo "i_m11_ua = $&i_m11_ua"
echo "i_m13_ua = $&i_m13_ua"
foreach device m11 m13 m1 m1a m7 m8 m9 m10
  let vds = abs(@n.xota.x{$device}.nsg13_lv_pmos[vds])
  let headroom_mv = (vds-abs(@n.xota.x{$device}.nsg13_lv_pmos[vdss]))*1000
  echo "headroom_{$device}_mv = $&headroom_mv"
end
foreach device m12 m12c m3 m4 m5 m6
  let vds = abs(@n.xota.x{$device}.nsg13_lv_nmos[vds])
  let headroom_mv = (vds-abs(@n.xota.x{$device}.nsg13_lv_nmos[vdss]))*1000
  echo "headroom_{$device}_mv = $&headroom_mv"
end

* dc gain over the output swing
dc vstim -4m 4m 10u
let vod = v(outp)-v(outn)
let gain_db = db(deriv(vod))
meas dc gain_0_db find gain_db when vod=0
meas dc gain_p_db find gain_db when vod=0.4
meas dc gain_n_db find gain_db when vod=-0.4
meas dc vstim_0 find v(stim) when vod=0
let gain_low = gain_0_db
if gain_p_db < gain_low
  let gain_low = gain_p_db
end
if gain_n_db < gain_low
  let gain_low = gain_n_db
end
echo "gain_0_db = $&gain_0_db"
echo "gain_low_db = $&gain_low"

if gain_low < 60
  let fails = fails + 1
  echo "gain_db: FAIL (60 min)"
else
  echo "gain_db: pass (60 min)"
end

* headroom of the output devices at the top of each output's swing
meas dc vstim_p find v(stim) when vod=0.4
let top = vstim_p
alter vstim dc=$&top
op
foreach device m8 m10
  let vds = abs(@n.xota.x{$device}.nsg13_lv_pmos[vds])
  let headroom_mv = (vds-abs(@n.xota.x{$device}.nsg13_lv_pmos[vdss]))*1000
  echo "top_headroom_{$device}_mv = $&headroom_mv"
end
foreach device m5 m3
  let vds = abs(@n.xota.x{$device}.nsg13_lv_nmos[vds])
  let headroom_mv = (vds-abs(@n.xota.x{$device}.nsg13_lv_nmos[vdss]))*1000
  echo "bottom_headroom_{$device}_mv = $&headroom_mv"
end
alter vstim dc=0

* common-mode control, loop opened
alter vkcm dc=0
dc vcmoff -80m 80m 0.2m
let vcm = (v(outp)+v(outn))/2-v(v3)
let dvcm = deriv(vcm)
meas dc vcmfb_offset find v(cmoff) when vcm=0
meas dc dvcm_dvcmfb find dvcm when vcm=0
let vcmfb_offset_mv = vcmfb_offset*1000
echo "vcmfb_offset_mv = $&vcmfb_offset_mv"
alter vkcm dc=1

* dm loop gain in three states
foreach state 0 1 2
  set st = accumulate
  if $state = 1
    set st = cint_alone
  end
  if $state = 2
    set st = sampling
  end
  if $state = 1
    alter rlinep r=1e15
    alter rlinen r=1e15
  end
  if $state = 2
    alter radcp r=1m
    alter radcn r=1m
  end
  alter vstim ac=1
  alter izp ac=0
  alter izn ac=0
  ac dec 40 100k 10g
  set voltage_plot = $curplot
  let tv = (-1)*v(sump)/v(inp)
  alter vstim ac=0
  alter izp ac=1
  alter izn ac=-1
  ac dec 40 100k 10g
  let ir2 = i(ezp)
  let ti = ir2/(1-ir2)
  let tv = {$voltage_plot}.tv
  let t = (tv*ti-1)/(tv+ti+2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac fc when tdb=0
  meas ac phc find tph when tdb=0
  let fc_mhz = fc/1e6
  let pm_deg = 180+phc
  echo "fc_{$st}_mhz = $&fc_mhz"
  echo "pm_{$st}_deg = $&pm_deg"
  if $state < 2
    if fc_mhz < 110
      let fails = fails + 1
      echo "fc_{$st}_mhz: FAIL (110 min)"
    end
  else
    if fc_mhz < 45
      let fails = fails + 1
      echo "fc_{$st}_mhz: FAIL (45 min)"
    end
  end
  if pm_deg < 65
    let fails = fails + 1
    echo "pm_{$st}_deg: FAIL (65 min)"
  end
end
alter rlinep r=1k
alter rlinen r=1k
alter radcp r=1e15
alter radcn r=1e15
alter vstim ac=0
alter izp ac=0
alter izn ac=0

* 0.8 V differential step in the accumulate state
tran 10p 80n
let vod = v(outp)-v(outn)
meas tran vod_start find vod at=39.9n
meas tran vod_final avg vod from=78n to=80n
let step = vod_final-vod_start
let band = abs(step)*1e-3
let err = abs(vod-vod_final)
meas tran t_exit when err=band cross=last
let settle_ns = (t_exit-40n)*1e9
echo "step_v = $&step"
echo "settle_ns = $&settle_ns"
if settle_ns > 15
  let fails = fails + 1
  echo "settle_ns: FAIL (15 max)"
else
  echo "settle_ns: pass (15 max)"
end

* power-down current after settling
alter vpd dc=$vsup_s
tran 1n 3u
meas tran i_pd avg i(vdd) from=2.5u to=3u
let ipd_ua = -i_pd*1e6
echo "ipd_ua = $&ipd_ua"
if ipd_ua > 0.5
  let fails = fails + 1
  echo "ipd_ua: FAIL (0.5 max)"
else
  echo "ipd_ua: pass (0.5 max)"
end

echo "fails = $&fails"
.endc
.end
