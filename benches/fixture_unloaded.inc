* the column testbenches' fixture without the ADC's sampling capacitors; fixture.inc adds them

.include ../spice/column.spice

* bank supply, apart from vsupply so that vsupply counts the macro alone
vbank bank 0 {vdd}
vground vss 0 0

* iref from a kit pmos mirror on vdd
ibank bank_gate 0 10u
xbank_ref bank_gate bank_gate bank bank sg13_lv_pmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbank_out iref bank_gate vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
cw_iref iref vss 20f

* clock source impedance
rclock clock_source clk 50
cw_clk clk vss 10f

* digital inputs through 1 kOhm from the bench's sources s_*
rsource_rst_n s_rst_n rst_n 1k
cw_rst_n rst_n vss 5f
rsource_pd s_pd pd 1k
cw_pd pd vss 5f
rsource_start s_start start 1k
cw_start start vss 5f
rsource_planes1 s_planes1 planes1 1k
cw_planes1 planes1 vss 5f
rsource_planes0 s_planes0 planes0 1k
cw_planes0 planes0 vss 5f
rsource_x0 s_x0 x0 1k
cw_x0 x0 vss 5f
rsource_x1 s_x1 x1 1k
cw_x1 x1 vss 5f
rsource_x2 s_x2 x2 1k
cw_x2 x2 vss 5f
rsource_x3 s_x3 x3 1k
cw_x3 x3 vss 5f
rsource_x4 s_x4 x4 1k
cw_x4 x4 vss 5f
rsource_x5 s_x5 x5 1k
cw_x5 x5 vss 5f
rsource_x6 s_x6 x6 1k
cw_x6 x6 vss 5f
rsource_x7 s_x7 x7 1k
cw_x7 x7 vss 5f
rsource_x8 s_x8 x8 1k
cw_x8 x8 vss 5f
rsource_x9 s_x9 x9 1k
cw_x9 x9 vss 5f
rsource_x10 s_x10 x10 1k
cw_x10 x10 vss 5f
rsource_x11 s_x11 x11 1k
cw_x11 x11 vss 5f
rsource_x12 s_x12 x12 1k
cw_x12 x12 vss 5f
rsource_x13 s_x13 x13 1k
cw_x13 x13 vss 5f
rsource_x14 s_x14 x14 1k
cw_x14 x14 vss 5f
rsource_x15 s_x15 x15 1k
cw_x15 x15 vss 5f

* word lines through 1 kOhm from s_wl*
rsource_wl0 s_wl0 wl0 1k
rsource_wl1 s_wl1 wl1 1k
rsource_wl2 s_wl2 wl2 1k
rsource_wl3 s_wl3 wl3 1k
rsource_wl4 s_wl4 wl4 1k
rsource_wl5 s_wl5 wl5 1k
rsource_wl6 s_wl6 wl6 1k
rsource_wl7 s_wl7 wl7 1k
rsource_wl8 s_wl8 wl8 1k
rsource_wl9 s_wl9 wl9 1k
rsource_wl10 s_wl10 wl10 1k
rsource_wl11 s_wl11 wl11 1k
rsource_wl12 s_wl12 wl12 1k
rsource_wl13 s_wl13 wl13 1k
rsource_wl14 s_wl14 wl14 1k
rsource_wl15 s_wl15 wl15 1k

* bit lines: precharge to vdd on s_pre_b low, write pull-downs on s_write0 and s_write1
xpre_bl bl s_pre_b bank bank sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpre_blb blb s_pre_b bank bank sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xwrite0 bl s_write0 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xwrite1 blb s_write1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* sequencer: each testbench includes the cosimulated one (sequencer.inc), the kit cells (sequencer_cells.inc), or
* the cosimulated core behind the always-on part as kit cells (sequencer_aon.inc)
xsequencer vdd vss clk rst_n pd start planes1 planes0 x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 x15
+ rst ph_l ph_a ph_c ph_p sel2r sel1r ph_s cm1 cm2 cm_init
+ xd0 xd1 xd2 xd3 xd4 xd5 xd6 xd7 xd8 xd9 xd10 xd11 xd12 xd13 xd14 xd15
+ busy valid plane0 plane1 sequencer
cw_busy busy vss 5f
cw_valid valid vss 5f
cw_plane0 plane0 vss 5f
cw_plane1 plane1 vss 5f

* column
xcolumn vdd vss iref pd wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl blb xd0 xd1 xd2 xd3 xd4 xd5 xd6 xd7 xd8 xd9 xd10 xd11 xd12 xd13 xd14 xd15
+ outp outn adcp adcn
+ rst ph_l ph_a ph_c ph_p sel2r sel1r ph_s cm1 cm2 cm_init column
