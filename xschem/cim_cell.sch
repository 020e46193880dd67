v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {storage} 140 -900 0 0 0.3 0.3 {}
T {row gate: nand of q and xd} 740 -900 0 0 0.3 0.3 {}
T {plate_n driver} 1030 -900 0 0 0.3 0.3 {}
T {plate_p driver, delay matched} 1270 -900 0 0 0.3 0.3 {}
T {unit capacitors} 1580 -900 0 0 0.3 0.3 {}
T {pull-up ratio 0.75} 330 -720 0 0 0.2 0.2 {}
T {cell ratio 1.8} 330 -470 0 0 0.2 0.2 {}
T {read current} 60 -600 0 0 0.2 0.2 {}
T {light load on q} 700 -720 0 0 0.2 0.2 {}
T {nand rise} 950 -720 0 0 0.2 0.2 {}
T {stack of two} 860 -560 0 0 0.2 0.2 {}
T {light load on q} 860 -440 0 0 0.2 0.2 {}
T {matches plate_p delay} 1000 -480 0 0 0.2 0.2 {}
T {drives Cu} 1180 -480 0 0 0.2 0.2 {}
T {matches plate_n delay} 1240 -440 0 0 0.2 0.2 {}
T {drives Cu} 1470 -480 0 0 0.2 0.2 {}
T {unit Cu, 2.2 um square} 1640 -580 0 0 0.2 0.2 {}
N 100 -740 1500 -740 {lab=vdd}
N 100 -300 1500 -300 {lab=vss}
N 320 -740 320 -690 {lab=vdd}
N 320 -630 320 -510 {lab=q}
N 320 -450 320 -300 {lab=vss}
N 280 -660 280 -480 {lab=qb}
N 500 -740 500 -690 {lab=vdd}
N 500 -630 500 -510 {lab=qb}
N 500 -450 500 -300 {lab=vss}
N 540 -660 540 -480 {lab=q}
N 320 -580 540 -580 {lab=q}
N 280 -560 500 -560 {lab=qb}
N 180 -610 320 -610 {lab=q}
N 620 -610 500 -610 {lab=qb}
N 180 -670 180 -800 {lab=bl}
N 620 -670 620 -800 {lab=blb}
N 140 -640 140 -820 {lab=wl}
N 140 -820 660 -820 {lab=wl}
N 660 -820 660 -640 {lab=wl}
N 320 -660 350 -660 {lab=vdd}
N 320 -480 350 -480 {lab=vss}
N 500 -660 470 -660 {lab=vdd}
N 500 -480 470 -480 {lab=vss}
N 180 -640 210 -640 {lab=vss}
N 620 -640 590 -640 {lab=vss}
N 820 -740 820 -690 {lab=vdd}
N 940 -740 940 -690 {lab=vdd}
N 820 -630 820 -570 {lab=nand}
N 940 -630 940 -600 {lab=nand}
N 820 -600 940 -600 {lab=nand}
N 820 -510 820 -450 {lab=stack}
N 820 -390 820 -300 {lab=vss}
N 820 -660 850 -660 {lab=vdd}
N 940 -660 970 -660 {lab=vdd}
N 820 -540 850 -540 {lab=vss}
N 820 -420 850 -420 {lab=vss}
N 780 -660 750 -660 {lab=q}
N 780 -420 750 -420 {lab=q}
N 700 -540 780 -540 {lab=xd}
N 900 -660 870 -660 {lab=xd}
N 940 -600 1040 -600 {lab=nand}
N 1040 -660 1040 -540 {lab=nand}
N 1080 -740 1080 -690 {lab=vdd}
N 1080 -630 1080 -570 {lab=active}
N 1080 -510 1080 -300 {lab=vss}
N 1080 -660 1110 -660 {lab=vdd}
N 1080 -540 1110 -540 {lab=vss}
N 1080 -600 1160 -600 {lab=active}
N 1160 -660 1160 -540 {lab=active}
N 1200 -740 1200 -690 {lab=vdd}
N 1200 -630 1200 -570 {lab=plate_n}
N 1200 -510 1200 -300 {lab=vss}
N 1200 -660 1230 -660 {lab=vdd}
N 1200 -540 1230 -540 {lab=vss}
N 1200 -600 1240 -600 {lab=plate_n}
N 1340 -670 1340 -700 {lab=nand}
N 1340 -610 1340 -550 {lab=delayed}
N 1340 -490 1340 -460 {lab=nand}
N 1300 -640 1270 -640 {lab=vdd}
N 1300 -520 1270 -520 {lab=vss}
N 1340 -640 1370 -640 {lab=vss}
N 1340 -520 1370 -520 {lab=vdd}
N 1340 -580 1420 -580 {lab=delayed}
N 1420 -660 1420 -540 {lab=delayed}
N 1460 -740 1460 -690 {lab=vdd}
N 1460 -630 1460 -570 {lab=plate_p}
N 1460 -510 1460 -300 {lab=vss}
N 1460 -660 1490 -660 {lab=vdd}
N 1460 -540 1490 -540 {lab=vss}
N 1460 -600 1560 -600 {lab=plate_p}
N 1560 -600 1560 -430 {lab=plate_p}
N 1560 -430 1620 -430 {lab=plate_p}
N 1620 -430 1620 -450 {lab=plate_p}
N 1620 -670 1680 -670 {lab=coln}
N 1620 -610 1620 -590 {lab=plate_n}
N 1620 -510 1680 -510 {lab=colp}
C {devices/ipin.sym} 140 -820 0 0 {name=p3 lab=wl}
C {devices/iopin.sym} 180 -800 0 0 {name=p4 lab=bl}
C {devices/iopin.sym} 620 -800 0 0 {name=p5 lab=blb}
C {devices/ipin.sym} 700 -540 0 0 {name=p6 lab=xd}
C {devices/iopin.sym} 1680 -510 0 0 {name=p7 lab=colp}
C {devices/iopin.sym} 1680 -670 0 0 {name=p8 lab=coln}
C {devices/iopin.sym} 100 -740 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 100 -300 0 1 {name=p2 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -660 0 0 {name=Mpullup_q
l=0.13u
w=0.15u
ng=1
m=1
as=0.051p
ad=0.051p
ps=0.98u
pd=0.98u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -480 0 0 {name=Mpulldown_q
l=0.13u
w=0.36u
ng=1
m=1
as=0.1224p
ad=0.1224p
ps=1.4u
pd=1.4u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -640 0 0 {name=Maccess_q
l=0.13u
w=0.2u
ng=1
m=1
as=0.068p
ad=0.068p
ps=1.08u
pd=1.08u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -660 0 1 {name=Mpullup_qb
l=0.13u
w=0.15u
ng=1
m=1
as=0.051p
ad=0.051p
ps=0.98u
pd=0.98u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -480 0 1 {name=Mpulldown_qb
l=0.13u
w=0.36u
ng=1
m=1
as=0.1224p
ad=0.1224p
ps=1.4u
pd=1.4u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -640 0 1 {name=Maccess_qb
l=0.13u
w=0.2u
ng=1
m=1
as=0.068p
ad=0.068p
ps=1.08u
pd=1.08u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -660 0 0 {name=Mnand_up_q
l=0.13u
w=0.15u
ng=1
m=1
as=0.051p
ad=0.051p
ps=0.98u
pd=0.98u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -660 0 0 {name=Mnand_up_xd
l=0.13u
w=0.3u
ng=1
m=1
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -540 0 0 {name=Mnand_down_xd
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
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -420 0 0 {name=Mnand_down_q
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
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 -660 0 0 {name=Mactive_up
l=0.13u
w=0.45u
ng=1
m=1
as=0.153p
ad=0.153p
ps=1.58u
pd=1.58u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 -540 0 0 {name=Mactive_down
l=0.13u
w=0.15u
ng=1
m=1
as=0.051p
ad=0.051p
ps=0.98u
pd=0.98u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 -660 0 0 {name=Mplate_n_up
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
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 -540 0 0 {name=Mplate_n_down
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
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 -640 0 0 {name=Mpass_n
l=0.13u
w=0.15u
ng=1
m=1
as=0.051p
ad=0.051p
ps=0.98u
pd=0.98u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 -520 0 0 {name=Mpass_p
l=0.13u
w=0.45u
ng=1
m=1
as=0.153p
ad=0.153p
ps=1.58u
pd=1.58u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -660 0 0 {name=Mplate_p_up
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
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -540 0 0 {name=Mplate_p_down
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
C {sg13g2_pr/cap_cmim.sym} 1620 -640 0 0 {name=Cminus model=cap_cmim w=2.2e-6 l=2.2e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1620 -480 0 0 {name=Cplus model=cap_cmim w=2.2e-6 l=2.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 350 -660 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 350 -480 0 1 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 470 -660 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 470 -480 0 0 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 210 -640 0 1 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 590 -640 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 850 -660 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 970 -660 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 850 -540 0 1 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 850 -420 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 750 -660 0 0 {name=l11 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 750 -420 0 0 {name=l12 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 870 -660 0 0 {name=l13 sig_type=std_logic lab=xd}
C {devices/lab_pin.sym} 1110 -660 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1110 -540 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1230 -660 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1230 -540 0 1 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1240 -600 0 1 {name=l18 sig_type=std_logic lab=plate_n}
C {devices/lab_pin.sym} 1340 -700 0 1 {name=l19 sig_type=std_logic lab=nand}
C {devices/lab_pin.sym} 1340 -460 0 1 {name=l20 sig_type=std_logic lab=nand}
C {devices/lab_pin.sym} 1270 -640 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1270 -520 0 0 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1370 -640 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1370 -520 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1490 -660 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1490 -540 0 1 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 -590 0 1 {name=l27 sig_type=std_logic lab=plate_n}
C {devices/lab_pin.sym} 400 -580 0 1 {name=l28 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 420 -560 0 0 {name=l29 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 880 -600 0 1 {name=l30 sig_type=std_logic lab=nand}
C {devices/lab_pin.sym} 820 -480 0 0 {name=l31 sig_type=std_logic lab=stack}
C {devices/lab_pin.sym} 1120 -600 0 1 {name=l32 sig_type=std_logic lab=active}
C {devices/lab_pin.sym} 1380 -580 0 1 {name=l33 sig_type=std_logic lab=delayed}
C {devices/lab_pin.sym} 1520 -600 0 1 {name=l34 sig_type=std_logic lab=plate_p}
