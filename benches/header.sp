COSCA sequencer power-down header, entry and exit against the RTL

.include sequencer.inc
.include ../spice/sequencer.spice
.options method=gear reltol=1e-3

vsupply vdd 0 pwl(0 0 10n {vdd})
vground vss 0 0

* clock: rising edges at 1.25 ns + k 2.5 ns, gated off while pd is high. The gate moves only in the clock's
* low phase, so no short pulse reaches either sequencer
vfree free 0 pulse(0 1 1.25n 100p 100p 1.15n 2.5n)
vrun run 0 pwl(0 0 15.2n 0 15.3n 1 52.7n 1 52.8n 0 75.2n 0 75.3n 1)
bclock clock_source 0 v={vdd} * v(free) * v(run)
rclock clock_source clk 50
cw_clk clk vss 10f

* pd high through the supply ramp and released at 15.2 ns with the core supply at 0 V; raised again in the
* wake-up at 51.3 ns and released at 75.2 ns, with the core still charged. The cosimulated sequencer answers
* an input 1 ns late (d_cosim's default delay), so pd rises just after a clock edge, 2 ns before the sample
vpd s_pd 0 pwl(0 {vdd} 15.2n {vdd} 15.3n 0 51.3n 0 51.4n {vdd} 75.2n {vdd} 75.3n 0)
vrst_n s_rst_n 0 pwl(0 0 11n 0 11.1n {vdd})
vhigh s_high 0 {vdd}
vlow s_low 0 0
rsource_pd s_pd pd 1k
rsource_rst_n s_rst_n rst_n 1k
cw_pd pd vss 5f
cw_rst_n rst_n vss 5f

* no request; planes and x held
xsequencer vdd vss clk rst_n pd s_low s_high s_high
+ s_high s_low s_high s_low s_low s_high s_low s_high s_high s_low s_high s_low s_low s_high s_low s_high
+ rst ph_l ph_a ph_c ph_p sel2r sel1r ph_s cm1 cm2 cm_init
+ xd0 xd1 xd2 xd3 xd4 xd5 xd6 xd7 xd8 xd9 xd10 xd11 xd12 xd13 xd14 xd15
+ busy valid plane0 plane1 sequencer
xcells vdd vss clk rst_n pd s_low s_high s_high
+ s_high s_low s_high s_low s_low s_high s_low s_high s_high s_low s_high s_low s_low s_high s_low s_high
+ c_rst c_ph_l c_ph_a c_ph_c c_ph_p c_sel2r c_sel1r c_ph_s c_cm1 c_cm2 c_cm_init
+ c_xd0 c_xd1 c_xd2 c_xd3 c_xd4 c_xd5 c_xd6 c_xd7 c_xd8 c_xd9 c_xd10 c_xd11 c_xd12 c_xd13 c_xd14 c_xd15
+ c_busy c_valid c_plane0 c_plane1 sequencer_cells

* each kit-cell output on 30 fF, about a control line of the column
cl_rst c_rst vss 30f
cl_ph_l c_ph_l vss 30f
cl_ph_a c_ph_a vss 30f
cl_ph_c c_ph_c vss 30f
cl_ph_p c_ph_p vss 30f
cl_sel2r c_sel2r vss 30f
cl_sel1r c_sel1r vss 30f
cl_ph_s c_ph_s vss 30f
cl_cm1 c_cm1 vss 30f
cl_cm2 c_cm2 vss 30f
cl_cm_init c_cm_init vss 30f
cl_xd0 c_xd0 vss 30f
cl_xd1 c_xd1 vss 30f
cl_xd2 c_xd2 vss 30f
cl_xd3 c_xd3 vss 30f
cl_xd4 c_xd4 vss 30f
cl_xd5 c_xd5 vss 30f
cl_xd6 c_xd6 vss 30f
cl_xd7 c_xd7 vss 30f
cl_xd8 c_xd8 vss 30f
cl_xd9 c_xd9 vss 30f
cl_xd10 c_xd10 vss 30f
cl_xd11 c_xd11 vss 30f
cl_xd12 c_xd12 vss 30f
cl_xd13 c_xd13 vss 30f
cl_xd14 c_xd14 vss 30f
cl_xd15 c_xd15 vss 30f
cl_busy c_busy vss 30f
cl_valid c_valid vss 30f
cl_plane0 c_plane0 vss 30f
cl_plane1 c_plane1 vss 30f

.control
save v(vdd) v(pd) v(clk) v(xcells.vdd_core)
+ v(rst) v(ph_l) v(ph_a) v(ph_c) v(ph_p) v(sel2r) v(sel1r) v(ph_s) v(cm1) v(cm2) v(cm_init)
+ v(xd0) v(xd1) v(xd2) v(xd3) v(xd4) v(xd5) v(xd6) v(xd7) v(xd8) v(xd9) v(xd10) v(xd11) v(xd12) v(xd13) v(xd14) v(xd15)
+ v(busy) v(valid) v(plane0) v(plane1)
+ v(c_rst) v(c_ph_l) v(c_ph_a) v(c_ph_c) v(c_ph_p) v(c_sel2r) v(c_sel1r) v(c_ph_s) v(c_cm1) v(c_cm2) v(c_cm_init)
+ v(c_xd0) v(c_xd1) v(c_xd2) v(c_xd3) v(c_xd4) v(c_xd5) v(c_xd6) v(c_xd7) v(c_xd8) v(c_xd9) v(c_xd10) v(c_xd11) v(c_xd12) v(c_xd13) v(c_xd14) v(c_xd15)
+ v(c_busy) v(c_valid) v(c_plane0) v(c_plane1)
tran 50p 105n uic
linearize
set wr_singlescale
set wr_vecnames
wrdata header.txt v(vdd) v(pd) v(clk) v(xcells.vdd_core)
+ v(rst) v(ph_l) v(ph_a) v(ph_c) v(ph_p) v(sel2r) v(sel1r) v(ph_s) v(cm1) v(cm2) v(cm_init)
+ v(xd0) v(xd1) v(xd2) v(xd3) v(xd4) v(xd5) v(xd6) v(xd7) v(xd8) v(xd9) v(xd10) v(xd11) v(xd12) v(xd13) v(xd14) v(xd15)
+ v(busy) v(valid) v(plane0) v(plane1)
+ v(c_rst) v(c_ph_l) v(c_ph_a) v(c_ph_c) v(c_ph_p) v(c_sel2r) v(c_sel1r) v(c_ph_s) v(c_cm1) v(c_cm2) v(c_cm_init)
+ v(c_xd0) v(c_xd1) v(c_xd2) v(c_xd3) v(c_xd4) v(c_xd5) v(c_xd6) v(c_xd7) v(c_xd8) v(c_xd9) v(c_xd10) v(c_xd11) v(c_xd12) v(c_xd13) v(c_xd14) v(c_xd15)
+ v(c_busy) v(c_valid) v(c_plane0) v(c_plane1)
.endc
.end
