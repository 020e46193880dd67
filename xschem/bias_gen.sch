v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pd inverter} 100 -1080 0 0 0.3 0.3 {}
T {reference} 320 -1080 0 0 0.3 0.3 {}
T {pmos cascode bias} 560 -1080 0 0 0.3 0.3 {}
T {nmos cascode bias} 840 -1080 0 0 0.3 0.3 {}
T {ladder and taps} 1120 -1080 0 0 0.3 0.3 {}
T {tail reference} 1420 -1080 0 0 0.3 0.3 {}
T {minimum} 200 -960 0 0 0.2 0.2 {}
T {opens iref in pd} 400 -940 0 0 0.2 0.2 {}
T {2 bias units, 10 uA} 250 -560 0 0 0.2 0.2 {}
T {pulls vbn low in pd} 440 -540 0 0 0.2 0.2 {}
T {1 bias unit, 5 uA} 620 -540 0 0 0.2 0.2 {}
T {sets M9 drain 0.2 V below vdd} 640 -960 0 0 0.2 0.2 {}
T {M7 density} 650 -830 0 0 0.2 0.2 {}
T {pulls vbpc high in pd} 700 -860 0 0 0.2 0.2 {}
T {copy of pc_top, 5 uA} 920 -960 0 0 0.2 0.2 {}
T {copy of pc_bottom} 930 -830 0 0 0.2 0.2 {}
T {M5 density} 930 -640 0 0 0.2 0.2 {}
T {sets fold node near 0.22 V} 930 -440 0 0 0.2 0.2 {}
T {pulls vbnc low in pd} 990 -540 0 0 0.2 0.2 {}
T {Ron about 20 Ohm} 1200 -940 0 0 0.2 0.2 {}
T {segment less switch Ron} 1010 -830 0 0 0.2 0.2 {}
T {1.8 kOhm each, 110 uA ladder} 1010 -670 0 0 0.2 0.2 {}
T {0.22 pF a tap, faster kick recovery} 1200 -380 0 0 0.2 0.2 {}
T {40 kOhm from the VDD/3 tap} 1480 -560 0 0 0.2 0.2 {}
T {0.15 pF, 6 ns, keeps tap kicks off M11} 1480 -380 0 0 0.2 0.2 {}
N 100 -1000 1500 -1000 {lab=vdd}
N 100 -200 1600 -200 {lab=vss}
N 170 -1000 170 -930 {lab=vdd}
N 170 -870 170 -810 {lab=pd_b}
N 170 -750 170 -200 {lab=vss}
N 130 -900 130 -780 {lab=pd}
N 80 -840 130 -840 {lab=pd}
N 170 -840 200 -840 {lab=pd_b}
N 170 -900 200 -900 {lab=vdd}
N 170 -780 200 -780 {lab=vss}
N 370 -960 370 -910 {lab=iref}
N 300 -880 330 -880 {lab=pd_b}
N 370 -880 400 -880 {lab=vss}
N 370 -850 370 -630 {lab=vbn}
N 330 -600 330 -660 {lab=vbn}
N 330 -660 370 -660 {lab=vbn}
N 370 -570 370 -200 {lab=vss}
N 370 -600 400 -600 {lab=vss}
N 470 -630 470 -700 {lab=vbn}
N 370 -700 470 -700 {lab=vbn}
N 470 -570 470 -200 {lab=vss}
N 470 -600 500 -600 {lab=vss}
N 470 -700 560 -700 {lab=vbn}
N 560 -760 560 -600 {lab=vbn}
N 560 -600 580 -600 {lab=vbn}
N 620 -570 620 -200 {lab=vss}
N 620 -600 650 -600 {lab=vss}
N 620 -1000 620 -930 {lab=vdd}
N 620 -870 620 -830 {lab=pc_mid}
N 620 -770 620 -630 {lab=vbpc}
N 580 -900 580 -720 {lab=vbpc}
N 580 -720 620 -720 {lab=vbpc}
N 620 -900 650 -900 {lab=vdd}
N 620 -800 650 -800 {lab=vdd}
N 720 -1000 720 -930 {lab=vdd}
N 720 -870 720 -720 {lab=vbpc}
N 620 -720 720 -720 {lab=vbpc}
N 720 -900 750 -900 {lab=vdd}
N 720 -720 860 -720 {lab=vbpc}
N 800 -720 800 -680 {lab=vbpc}
N 900 -1000 900 -930 {lab=vdd}
N 860 -900 860 -720 {lab=vbpc}
N 900 -870 900 -830 {lab=nc_src}
N 900 -770 900 -630 {lab=vbnc}
N 900 -570 900 -510 {lab=nc_mid}
N 860 -660 860 -480 {lab=vbnc}
N 860 -660 900 -660 {lab=vbnc}
N 900 -450 900 -200 {lab=vss}
N 900 -900 930 -900 {lab=vdd}
N 900 -800 930 -800 {lab=vdd}
N 900 -600 930 -600 {lab=vss}
N 900 -480 930 -480 {lab=vss}
N 1000 -630 1000 -700 {lab=vbnc}
N 900 -700 1000 -700 {lab=vbnc}
N 1000 -570 1000 -200 {lab=vss}
N 1000 -600 1030 -600 {lab=vss}
N 1000 -700 1040 -700 {lab=vbnc}
N 1170 -1000 1170 -930 {lab=vdd}
N 1170 -900 1200 -900 {lab=vdd}
N 1170 -870 1170 -850 {lab=ladder_top}
N 1170 -790 1170 -770 {lab=v5}
N 1170 -710 1170 -690 {lab=v4}
N 1170 -630 1170 -610 {lab=v3}
N 1170 -550 1170 -530 {lab=v2}
N 1170 -470 1170 -450 {lab=v1}
N 1170 -390 1170 -200 {lab=vss}
N 1170 -780 1260 -780 {lab=v5}
N 1260 -780 1360 -780 {lab=v5}
N 1170 -700 1300 -700 {lab=v4}
N 1300 -700 1360 -700 {lab=v4}
N 1170 -620 1260 -620 {lab=v3}
N 1260 -620 1360 -620 {lab=v3}
N 1170 -540 1300 -540 {lab=v2}
N 1300 -540 1360 -540 {lab=v2}
N 1360 -540 1460 -540 {lab=v2}
N 1170 -460 1260 -460 {lab=v1}
N 1260 -460 1360 -460 {lab=v1}
N 1460 -480 1460 -460 {lab=vtail}
N 1460 -460 1540 -460 {lab=vtail}
N 1540 -460 1600 -460 {lab=vtail}
C {devices/iopin.sym} 100 -1000 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 100 -200 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 370 -960 0 0 {name=p3 lab=iref}
C {devices/ipin.sym} 80 -840 0 0 {name=p4 lab=pd}
C {devices/opin.sym} 560 -760 0 0 {name=p5 lab=vbn}
C {devices/opin.sym} 1040 -700 0 0 {name=p6 lab=vbnc}
C {devices/opin.sym} 800 -680 0 0 {name=p7 lab=vbpc}
C {devices/opin.sym} 1360 -460 0 0 {name=p8 lab=v1}
C {devices/opin.sym} 1360 -540 0 0 {name=p9 lab=v2}
C {devices/opin.sym} 1360 -620 0 0 {name=p10 lab=v3}
C {devices/opin.sym} 1360 -700 0 0 {name=p11 lab=v4}
C {devices/opin.sym} 1360 -780 0 0 {name=p12 lab=v5}
C {devices/opin.sym} 1600 -460 0 0 {name=p13 lab=vtail}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 -900 0 0 {name=Minv_p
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
C {sg13g2_pr/sg13_lv_nmos.sym} 150 -780 0 0 {name=Minv_n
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
C {sg13g2_pr/sg13_lv_nmos.sym} 350 -880 0 0 {name=Miref_switch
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
C {sg13g2_pr/sg13_lv_nmos.sym} 350 -600 0 0 {name=Mdiode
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
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -600 0 0 {name=Moff_vbn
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
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -600 0 0 {name=Msink_pc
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
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -900 0 0 {name=Mpc_top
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
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -800 0 0 {name=Mpc_bottom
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
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -900 0 0 {name=Moff_vbpc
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
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -900 0 0 {name=Msrc_top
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
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -800 0 0 {name=Msrc_bottom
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
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -600 0 0 {name=Mnc_top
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
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -480 0 0 {name=Mnc_bottom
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
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -600 0 0 {name=Moff_vbnc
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
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 -900 0 0 {name=Mladder_switch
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
C {sg13g2_pr/rppd.sym} 1170 -820 0 0 {name=Rtop
w=2u
l=13.51u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 1170 -740 0 0 {name=R5
w=2u
l=13.9u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 1170 -660 0 0 {name=R4
w=2u
l=13.9u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 1170 -580 0 0 {name=R3
w=2u
l=13.9u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 1170 -500 0 0 {name=R2
w=2u
l=13.9u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 1170 -420 0 0 {name=R1
w=2u
l=13.9u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/cap_cmim.sym} 1260 -750 0 0 {name=C5
model=cap_cmim
w=12u
l=12u
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1300 -670 0 0 {name=C4
model=cap_cmim
w=12u
l=12u
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1260 -590 0 0 {name=C3
model=cap_cmim
w=12u
l=12u
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1300 -510 0 0 {name=C2
model=cap_cmim
w=12u
l=12u
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1260 -430 0 0 {name=C1
model=cap_cmim
w=12u
l=12u
m=1
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1460 -510 0 0 {name=Rtail
w=0.5u
l=76u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/cap_cmim.sym} 1540 -430 0 0 {name=Ctail
model=cap_cmim
w=10u
l=10u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 200 -900 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 -840 0 1 {name=l2 sig_type=std_logic lab=pd_b}
C {devices/lab_pin.sym} 200 -780 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 300 -880 0 0 {name=l4 sig_type=std_logic lab=pd_b}
C {devices/lab_pin.sym} 400 -880 0 1 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 -600 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 430 -600 0 0 {name=l7 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 500 -600 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 650 -600 0 1 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 650 -900 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 650 -800 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 -900 0 0 {name=l12 sig_type=std_logic lab=pd_b}
C {devices/lab_pin.sym} 750 -900 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 930 -900 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 930 -800 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 930 -600 0 1 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 930 -480 0 1 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 960 -600 0 0 {name=l18 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1030 -600 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1130 -900 0 0 {name=l20 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1200 -900 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1260 -720 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 -640 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 -560 0 1 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 -480 0 1 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 -400 0 1 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1540 -400 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -850 0 1 {name=l28 sig_type=std_logic lab=pc_mid}
C {devices/lab_pin.sym} 900 -850 0 1 {name=l29 sig_type=std_logic lab=nc_src}
C {devices/lab_pin.sym} 900 -540 0 1 {name=l30 sig_type=std_logic lab=nc_mid}
C {devices/lab_pin.sym} 1170 -860 0 1 {name=l31 sig_type=std_logic lab=ladder_top}
