sequencer as kit standard cells: conversion power, function and power-down leakage

* power-down circuit at the fast corner, loaded by the control block as a second circuit.
* It stands ahead of the typical models so that their parameters win in the first circuit.
.if (0)
.lib power_down
.lib cornerMOSlv.lib mos_ff
.lib cornerCAP.lib cap_bcs
.temp 85
.include sg13g2_stdcell.spice
.include ../../spice/sequencer.spice
vsupply vdd 0 1.26
vground vss 0 0
vpd s_pd 0 1.26
rclock vss clk 50
rsource_pd s_pd pd 1k
rsource_rst_n s_pd rst_n 1k
rsource_idle vss idle 1k
xsequencer vdd vss clk rst_n pd idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle
+ idle idle idle rst ph_l ph_a ph_c ph_p sel2r sel1r ph_s cm1 cm2 cm_init xd_0 xd_1 xd_2 xd_3 xd_4 xd_5 xd_6
+ xd_7 xd_8 xd_9 xd_10 xd_11 xd_12 xd_13 xd_14 xd_15 busy valid plane_0 plane_1 sequencer_cells
.endl power_down
.endif

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.param vsupply=1.2
.temp 27
.include sg13g2_stdcell.spice
.include ../../spice/sequencer.spice
.options method=gear reltol=1e-3

vsupply vdd 0 {vsupply}
vground vss 0 0

* clock source impedance as in the fixture
vclock clock_source 0 pulse(0 {vsupply} 0 100p 100p 1.15n 2.5n)
rclock clock_source clk 50

* reset release at 5 ns, one four-plane request at 20 ns
vrst_n s_rst_n 0 pwl(0 0 5n 0 5.1n {vsupply})
vpd s_pd 0 0
vstart s_start 0 pwl(0 0 20n 0 20.1n {vsupply} 25n {vsupply} 25.1n 0)
vhigh s_high 0 {vsupply}
rsource_rst_n s_rst_n rst_n 1k
rsource_pd s_pd pd 1k
rsource_start s_start start 1k
rsource_planes_0 s_high planes_0 1k
rsource_planes_1 s_high planes_1 1k

* x = 16'ha5a5, held
rsource_x_0 s_high x_0 1k
rsource_x_1 vss x_1 1k
rsource_x_2 s_high x_2 1k
rsource_x_3 vss x_3 1k
rsource_x_4 vss x_4 1k
rsource_x_5 s_high x_5 1k
rsource_x_6 vss x_6 1k
rsource_x_7 s_high x_7 1k
rsource_x_8 s_high x_8 1k
rsource_x_9 vss x_9 1k
rsource_x_10 s_high x_10 1k
rsource_x_11 vss x_11 1k
rsource_x_12 vss x_12 1k
rsource_x_13 s_high x_13 1k
rsource_x_14 vss x_14 1k
rsource_x_15 s_high x_15 1k

xsequencer vdd vss clk rst_n pd start planes_1 planes_0 x_0 x_1 x_2 x_3 x_4 x_5 x_6 x_7 x_8 x_9 x_10 x_11 x_12
+ x_13 x_14 x_15 rst ph_l ph_a ph_c ph_p sel2r sel1r ph_s cm1 cm2 cm_init xd_0 xd_1 xd_2 xd_3 xd_4 xd_5 xd_6
+ xd_7 xd_8 xd_9 xd_10 xd_11 xd_12 xd_13 xd_14 xd_15 busy valid plane_0 plane_1 sequencer_cells

* control loads
cload_rst rst vss 20f
cload_ph_l ph_l vss 20f
cload_ph_a ph_a vss 20f
cload_ph_c ph_c vss 20f
cload_ph_p ph_p vss 20f
cload_sel2r sel2r vss 20f
cload_sel1r sel1r vss 20f
cload_ph_s ph_s vss 20f
cload_cm1 cm1 vss 20f
cload_cm2 cm2 vss 20f
cload_cm_init cm_init vss 20f
cload_xd_0 xd_0 vss 20f
cload_xd_1 xd_1 vss 20f
cload_xd_2 xd_2 vss 20f
cload_xd_3 xd_3 vss 20f
cload_xd_4 xd_4 vss 20f
cload_xd_5 xd_5 vss 20f
cload_xd_6 xd_6 vss 20f
cload_xd_7 xd_7 vss 20f
cload_xd_8 xd_8 vss 20f
cload_xd_9 xd_9 vss 20f
cload_xd_10 xd_10 vss 20f
cload_xd_11 xd_11 vss 20f
cload_xd_12 xd_12 vss 20f
cload_xd_13 xd_13 vss 20f
cload_xd_14 xd_14 vss 20f
cload_xd_15 xd_15 vss 20f
cload_busy busy vss 20f
cload_valid valid vss 20f
cload_plane_0 plane_0 vss 20f
cload_plane_1 plane_1 vss 20f

.control
save i(vsupply) i(vclock) v(clock_source) v(vdd) v(ph_a) v(xd_0) v(busy)
tran 25p 345n
meas tran busy_rise when v(busy)=0.6 rise=1
meas tran busy_fall when v(busy)=0.6 fall=1
meas tran supply avg i(vsupply) from=$&busy_rise to=$&busy_fall
* the clock pins charge from the clock source, not from vdd
let clock_draw = -i(vclock)*v(clock_source)
meas tran clock_supply avg clock_draw from=$&busy_rise to=$&busy_fall
let power_mw = -supply*vecmax(v(vdd))*1e3
let clock_power_mw = clock_supply*1e3

* rising edges counted on the samples
let high_a = v(ph_a) gt 0.6
let high_x = v(xd_0) gt 0.6
let n = length(high_a)
let rise_a = (high_a[1,n-1] - high_a[0,n-2]) gt 0.5
let rise_x = (high_x[1,n-1] - high_x[0,n-2]) gt 0.5
let ph_a_rises = mean(rise_a)*length(rise_a)
let xd0_rises = mean(rise_x)*length(rise_x)
let conversion_from_ns = busy_rise*1e9
let conversion_to_ns = busy_fall*1e9
echo "conversion_from_ns = $&conversion_from_ns"
echo "conversion_to_ns = $&conversion_to_ns"
echo "power_mw = $&power_mw"
echo "clock_power_mw = $&clock_power_mw"
echo "ph_a_rises = $&ph_a_rises"
echo "xd0_rises = $&xd0_rises"

circbyline sequencer power-down leakage
circbyline .lib $inputdir/sequencer_cells_tb.sp power_down
circbyline .end
save i(vsupply)
tran 1n 200n
meas tran leakage avg i(vsupply) from=100n to=200n
let pd_current_ua = -leakage*1e6
echo "pd_current_ua = $&pd_current_ua"
.endc
.end
