bias_gen with ota_ab as load
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../../build/netlist/ota_ab.spice
.include ../../build/netlist/bias_gen.spice
.param vsup=1.2
.temp 27
.options method=gear reltol=1e-4

* supplies, bias generator current on its own branch
vdd vdd 0 {vsup}
vdd_bias vdd vdd_bias 0
vss vss 0 0

* reference current from a kit mirror; its diode sits on a separate supply
vref vdd_ref 0 {vsup}
iset gref 0 10u
xmref gref gref vdd_ref vdd_ref sg13_lv_pmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmout iref gref vdd_bias vdd_bias sg13_lv_pmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* pd released at 100 ns
vpd pd_drive 0 pwl(0 {vsup} 100n {vsup} 100.1n 0)
rpd pd_drive pd 1k

xbias vdd_bias vss iref pd vbn vbnc vbpc v1 v2 v3 v4 v5 vtail bias_gen

* load: the ota, with a bench-only common-mode loop standing in for the cmfb
xota vdd vss v2 v2 outp outn vcmfb vtail vbn vbnc vbpc pd fvf fvf ota_ab
bcm vcmfb 0 v=v(vbn)+((v(outp)+v(outn))/2-v(v3))
xclp outp vss cap_cmim w=9.95u l=9.95u m=1
xcln outn vss cap_cmim w=9.95u l=9.95u m=1

* 365 fF kick: precharged through one switch, then switched onto v2 (from 0.8 V) or v4 (from 0.4 V)
.model kick_switch sw vt=0.6 vh=0.05 ron=200 roff=1e12
vkick_low kick_low 0 0.4
vkick_high kick_high 0 0.8
vcharge charge 0 pwl(0 1.2 400n 1.2 400.1n 0)
vconnect2 connect2 0 pwl(0 0 401n 0 401.1n 1.2 600n 1.2 600.1n 0)
vconnect4 connect4 0 pwl(0 0 601n 0 601.1n 1.2)
vcharge4 charge4 0 pwl(0 1.2 600.5n 1.2 600.6n 0)
s2a kick2 kick_high charge 0 kick_switch
s2b kick2 v2 connect2 0 kick_switch
xck2 kick2 vss cap_cmim w=15.55u l=15.55u m=1
s4a kick4 kick_low charge4 0 kick_switch
s4b kick4 v4 connect4 0 kick_switch
xck4 kick4 vss cap_cmim w=15.55u l=15.55u m=1

.control
set noaskquit
let fails = 0

tran 20p 800n
meas tran vdd_v avg v(vdd) from=300n to=390n
set vsup_s = $&vdd_v

* settled levels and currents
meas tran i_bias avg i(vdd_bias) from=300n to=390n
let i_bias_ua = i_bias*1e6
echo "i_bias_ua = $&i_bias_ua"
if i_bias_ua > 150
  let fails = fails + 1
  echo "i_bias_ua: FAIL (150 max)"
else
  echo "i_bias_ua: pass (150 max)"
end
foreach node vbn vbnc vbpc
  meas tran final_$node avg v($node) from=380n to=390n
  let level = final_{$node}
  echo "{$node}_v = $&level"
end
foreach k 1 2 3 4 5
  meas tran final_v$k avg v(v$k) from=380n to=390n
  let tap_err_mv = (final_v{$k} - vdd_v*$k/6)*1000
  echo "tap_v{$k}_err_mv = $&tap_err_mv"
end

* wake-up: last exit from a 0.1% band about the settled level
meas tran final_vtail avg v(vtail) from=380n to=390n
foreach node vbn vbnc vbpc v1 v2 v3 v4 v5 vtail
  let err = abs(v($node)-final_{$node})
  let band = 1e-3*final_{$node}
  meas tran t_exit when err=band cross=last from=100n to=390n
  let wake_ns = t_exit*1e9-100
  echo "wake_{$node}_ns = $&wake_ns"
  if wake_ns > 80
    let fails = fails + 1
    echo "wake_{$node}_ns: FAIL (80 max)"
  end
end

* kick recovery to 2 mV
meas tran v2_before avg v(v2) from=395n to=400n
let err2 = abs(v(v2)-v2_before)
meas tran kick2_peak max err2 from=401n to=600n
let kick_v2_peak_mv = kick2_peak*1000
echo "kick_v2_peak_mv = $&kick_v2_peak_mv"
meas tran t_exit2 when err2=2m cross=last from=401n to=600n
let kick_v2_ns = t_exit2*1e9-401.1
echo "kick_v2_ns = $&kick_v2_ns"
let err_tail = abs(v(vtail)-v2_before)
meas tran kick_tail_peak max err_tail from=401n to=600n
let kick_vtail_peak_mv = kick_tail_peak*1000
echo "kick_vtail_peak_mv = $&kick_vtail_peak_mv"
meas tran v4_before avg v(v4) from=595n to=600n
let err4 = abs(v(v4)-v4_before)
meas tran kick4_peak max err4 from=601n to=800n
let kick_v4_peak_mv = kick4_peak*1000
echo "kick_v4_peak_mv = $&kick_v4_peak_mv"
meas tran t_exit4 when err4=2m cross=last from=601n to=800n
let kick_v4_ns = t_exit4*1e9-601.1
echo "kick_v4_ns = $&kick_v4_ns"
if kick_v2_ns > 15
  let fails = fails + 1
  echo "kick_v2_ns: FAIL (15 max)"
end
if kick_v4_ns > 15
  let fails = fails + 1
  echo "kick_v4_ns: FAIL (15 max)"
end

* power-down current of the generator and the ota together
alter @vpd[pwl] = [ 0 $vsup_s 1 $vsup_s ]
tran 1n 3u
let i_all = -i(vdd)
meas tran i_pd avg i_all from=2.5u to=3u
let ipd_ua = i_pd*1e6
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
