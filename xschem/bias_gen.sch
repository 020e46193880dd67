v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -1400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -1360 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -1320 0 0 {name=p3 lab=iref}
C {devices/ipin.sym} 40 -1280 0 0 {name=p4 lab=pd}
C {devices/opin.sym} 40 -1240 0 0 {name=p5 lab=vbn}
C {devices/opin.sym} 40 -1200 0 0 {name=p6 lab=vbnc}
C {devices/opin.sym} 40 -1160 0 0 {name=p7 lab=vbpc}
C {devices/opin.sym} 40 -1120 0 0 {name=p8 lab=v1}
C {devices/opin.sym} 40 -1080 0 0 {name=p9 lab=v2}
C {devices/opin.sym} 40 -1040 0 0 {name=p10 lab=v3}
C {devices/opin.sym} 40 -1000 0 0 {name=p11 lab=v4}
C {devices/opin.sym} 40 -960 0 0 {name=p12 lab=v5}
T {reference} 260 -1500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -1380 0 0 {name=Miref_switch
l=0.13u
w=2u
ng=1
m=1
as=0.68p
ad=0.68p
ps=4.68u
pd=4.68u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 320 -1410 0 1 {name=l1 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 280 -1380 0 0 {name=l2 sig_type=std_logic lab=pd_b}
C {devices/lab_pin.sym} 320 -1350 0 1 {name=l3 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 320 -1380 0 1 {name=l4 sig_type=std_logic lab=vss}
T {opens iref in pd} 360 -1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -1220 0 0 {name=Mdiode
l=1u
w=4u
ng=2
m=1
as=1.02p
ad=1.02p
ps=7.02u
pd=7.02u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 320 -1250 0 1 {name=l5 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 280 -1220 0 0 {name=l6 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 320 -1190 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -1220 0 1 {name=l8 sig_type=std_logic lab=vss}
T {2 bias units, 10 uA} 360 -1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -1060 0 0 {name=Moff_vbn
l=0.13u
w=0.5u
ng=1
m=1
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 320 -1090 0 1 {name=l9 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 280 -1060 0 0 {name=l10 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 320 -1030 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -1060 0 1 {name=l12 sig_type=std_logic lab=vss}
T {pulls vbn low in pd} 360 -1080 0 0 0.2 0.2 {}
T {pmos cascode bias} 600 -1500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -1380 0 0 {name=Msink_pc
l=1u
w=2u
ng=1
m=1
as=0.68p
ad=0.68p
ps=4.68u
pd=4.68u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 660 -1410 0 1 {name=l13 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 620 -1380 0 0 {name=l14 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 660 -1350 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 -1380 0 1 {name=l16 sig_type=std_logic lab=vss}
T {1 bias unit, 5 uA} 700 -1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -1220 0 0 {name=Mpc_top
l=1u
w=0.65u
ng=1
m=1
as=0.221p
ad=0.221p
ps=1.98u
pd=1.98u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 660 -1250 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 -1220 0 0 {name=l18 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 660 -1190 0 1 {name=l19 sig_type=std_logic lab=pc_mid}
C {devices/lab_pin.sym} 660 -1220 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {sets M9 drain 0.2 V below vdd} 700 -1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -1060 0 0 {name=Mpc_bottom
l=0.3u
w=1.75u
ng=1
m=1
as=0.595p
ad=0.595p
ps=4.18u
pd=4.18u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 660 -1090 0 1 {name=l21 sig_type=std_logic lab=pc_mid}
C {devices/lab_pin.sym} 620 -1060 0 0 {name=l22 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 660 -1030 0 1 {name=l23 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 660 -1060 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {M7 density} 700 -1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -900 0 0 {name=Moff_vbpc
l=0.13u
w=0.5u
ng=1
m=1
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 660 -930 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 -900 0 0 {name=l26 sig_type=std_logic lab=pd_b}
C {devices/lab_pin.sym} 660 -870 0 1 {name=l27 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 660 -900 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {pulls vbpc high in pd} 700 -920 0 0 0.2 0.2 {}
T {nmos cascode bias} 940 -1500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 -1380 0 0 {name=Msrc_top
l=1u
w=0.65u
ng=1
m=1
as=0.221p
ad=0.221p
ps=1.98u
pd=1.98u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1000 -1410 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 960 -1380 0 0 {name=l30 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 1000 -1350 0 1 {name=l31 sig_type=std_logic lab=nc_src}
C {devices/lab_pin.sym} 1000 -1380 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {copy of pc_top, 5 uA} 1040 -1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 -1220 0 0 {name=Msrc_bottom
l=0.3u
w=1.75u
ng=1
m=1
as=0.595p
ad=0.595p
ps=4.18u
pd=4.18u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1000 -1250 0 1 {name=l33 sig_type=std_logic lab=nc_src}
C {devices/lab_pin.sym} 960 -1220 0 0 {name=l34 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 1000 -1190 0 1 {name=l35 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 1000 -1220 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {copy of pc_bottom} 1040 -1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -1060 0 0 {name=Mnc_top
l=0.5u
w=1.4u
ng=1
m=1
as=0.476p
ad=0.476p
ps=3.48u
pd=3.48u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1000 -1090 0 1 {name=l37 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 960 -1060 0 0 {name=l38 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 1000 -1030 0 1 {name=l39 sig_type=std_logic lab=nc_mid}
C {devices/lab_pin.sym} 1000 -1060 0 1 {name=l40 sig_type=std_logic lab=vss}
T {M5 density} 1040 -1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -900 0 0 {name=Mnc_bottom
l=1.15u
w=0.3u
ng=1
m=1
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1000 -930 0 1 {name=l41 sig_type=std_logic lab=nc_mid}
C {devices/lab_pin.sym} 960 -900 0 0 {name=l42 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 1000 -870 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 -900 0 1 {name=l44 sig_type=std_logic lab=vss}
T {sets fold node near 0.22 V} 1040 -920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -740 0 0 {name=Moff_vbnc
l=0.13u
w=0.5u
ng=1
m=1
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1000 -770 0 1 {name=l45 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 960 -740 0 0 {name=l46 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1000 -710 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 -740 0 1 {name=l48 sig_type=std_logic lab=vss}
T {pulls vbnc low in pd} 1040 -760 0 0 0.2 0.2 {}
T {ladder} 1280 -1500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 -1380 0 0 {name=Mladder_switch
l=0.13u
w=40u
ng=8
m=1
as=7.65p
ad=7.65p
ps=48.06u
pd=48.06u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1340 -1410 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1300 -1380 0 0 {name=l50 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1340 -1350 0 1 {name=l51 sig_type=std_logic lab=ladder_top}
C {devices/lab_pin.sym} 1340 -1380 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {Ron about 20 Ohm} 1380 -1400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1320 -1220 0 0 {name=Rtop
w=2u
l=14.77u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1320 -1250 0 0 {name=l53 sig_type=std_logic lab=ladder_top}
C {devices/lab_pin.sym} 1320 -1190 0 0 {name=l54 sig_type=std_logic lab=v5}
T {segment less switch Ron} 1380 -1240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1320 -1060 0 0 {name=R5
w=2u
l=15.16u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1320 -1090 0 0 {name=l55 sig_type=std_logic lab=v5}
C {devices/lab_pin.sym} 1320 -1030 0 0 {name=l56 sig_type=std_logic lab=v4}
T {2 kOhm, 100 uA ladder} 1380 -1080 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1320 -900 0 0 {name=R4
w=2u
l=15.16u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1320 -930 0 0 {name=l57 sig_type=std_logic lab=v4}
C {devices/lab_pin.sym} 1320 -870 0 0 {name=l58 sig_type=std_logic lab=v3}
T {2 kOhm} 1380 -920 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1320 -740 0 0 {name=R3
w=2u
l=15.16u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1320 -770 0 0 {name=l59 sig_type=std_logic lab=v3}
C {devices/lab_pin.sym} 1320 -710 0 0 {name=l60 sig_type=std_logic lab=v2}
T {2 kOhm} 1380 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1320 -580 0 0 {name=R2
w=2u
l=15.16u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1320 -610 0 0 {name=l61 sig_type=std_logic lab=v2}
C {devices/lab_pin.sym} 1320 -550 0 0 {name=l62 sig_type=std_logic lab=v1}
T {2 kOhm} 1380 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1320 -420 0 0 {name=R1
w=2u
l=15.16u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1320 -450 0 0 {name=l63 sig_type=std_logic lab=v1}
C {devices/lab_pin.sym} 1320 -390 0 0 {name=l64 sig_type=std_logic lab=vss}
T {2 kOhm} 1380 -440 0 0 0.2 0.2 {}
T {tap decoupling} 1620 -1500 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1660 -1380 0 0 {name=C1
model=cap_cmim
w=15u
l=15u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1660 -1410 0 0 {name=l65 sig_type=std_logic lab=v1}
C {devices/lab_pin.sym} 1660 -1350 0 0 {name=l66 sig_type=std_logic lab=vss}
T {0.35 pF, faster kick recovery} 1720 -1400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1660 -1220 0 0 {name=C2
model=cap_cmim
w=15u
l=15u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1660 -1250 0 0 {name=l67 sig_type=std_logic lab=v2}
C {devices/lab_pin.sym} 1660 -1190 0 0 {name=l68 sig_type=std_logic lab=vss}
T {0.35 pF} 1720 -1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1660 -1060 0 0 {name=C3
model=cap_cmim
w=15u
l=15u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1660 -1090 0 0 {name=l69 sig_type=std_logic lab=v3}
C {devices/lab_pin.sym} 1660 -1030 0 0 {name=l70 sig_type=std_logic lab=vss}
T {0.35 pF} 1720 -1080 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1660 -900 0 0 {name=C4
model=cap_cmim
w=15u
l=15u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1660 -930 0 0 {name=l71 sig_type=std_logic lab=v4}
C {devices/lab_pin.sym} 1660 -870 0 0 {name=l72 sig_type=std_logic lab=vss}
T {0.35 pF} 1720 -920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1660 -740 0 0 {name=C5
model=cap_cmim
w=15u
l=15u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1660 -770 0 0 {name=l73 sig_type=std_logic lab=v5}
C {devices/lab_pin.sym} 1660 -710 0 0 {name=l74 sig_type=std_logic lab=vss}
T {0.35 pF} 1720 -760 0 0 0.2 0.2 {}
T {power-down} 1960 -1500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -1380 0 0 {name=Minv_p
l=0.13u
w=0.6u
ng=1
m=1
as=0.204p
ad=0.204p
ps=1.88u
pd=1.88u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2020 -1410 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 -1380 0 0 {name=l76 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 2020 -1350 0 1 {name=l77 sig_type=std_logic lab=pd_b}
C {devices/lab_pin.sym} 2020 -1380 0 1 {name=l78 sig_type=std_logic lab=vdd}
T {minimum} 2060 -1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -1220 0 0 {name=Minv_n
l=0.13u
w=0.3u
ng=1
m=1
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2020 -1250 0 1 {name=l79 sig_type=std_logic lab=pd_b}
C {devices/lab_pin.sym} 1980 -1220 0 0 {name=l80 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 2020 -1190 0 1 {name=l81 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 -1220 0 1 {name=l82 sig_type=std_logic lab=vss}
T {minimum} 2060 -1240 0 0 0.2 0.2 {}
