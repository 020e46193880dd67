v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pull-up ratio 0.75} 240 -760 0 0 0.2 0.2 {}
T {cell ratio 1.8} 240 -580 0 0 0.2 0.2 {}
T {read current} 240 -400 0 0 0.2 0.2 {}
T {pull-up ratio 0.75} 500 -760 0 0 0.2 0.2 {}
T {cell ratio 1.8} 500 -580 0 0 0.2 0.2 {}
T {read current} 500 -400 0 0 0.2 0.2 {}
T {light load on q} 760 -760 0 0 0.2 0.2 {}
T {nand rise} 1020 -760 0 0 0.2 0.2 {}
T {stack of two} 760 -580 0 0 0.2 0.2 {}
T {light load on q} 760 -400 0 0 0.2 0.2 {}
T {matches plate_p delay} 1280 -760 0 0 0.2 0.2 {}
T {matches plate_p delay} 1280 -580 0 0 0.2 0.2 {}
T {drives Cu} 1540 -760 0 0 0.2 0.2 {}
T {drives Cu} 1540 -580 0 0 0.2 0.2 {}
T {matches plate_n delay} 1280 -260 0 0 0.2 0.2 {}
T {matches plate_n delay} 1280 -80 0 0 0.2 0.2 {}
T {drives Cu} 1540 -260 0 0 0.2 0.2 {}
T {drives Cu} 1540 -80 0 0 0.2 0.2 {}
T {unit Cu 7.6 fF} 1840 -250 0 0 0.2 0.2 {}
T {unit Cu 7.6 fF} 1840 -650 0 0 0.2 0.2 {}
T {storage} 240 -900 0 0 0.3 0.3 {}
T {row gate} 760 -900 0 0 0.3 0.3 {}
T {plate_n driver} 1280 -900 0 0 0.3 0.3 {}
T {plate_p driver} 1280 -400 0 0 0.3 0.3 {}
T {unit capacitors} 1840 -900 0 0 0.3 0.3 {}
C {devices/ipin.sym} 40 -900 0 0 {name=p1 lab=wl}
C {devices/iopin.sym} 40 -860 0 0 {name=p2 lab=bl}
C {devices/iopin.sym} 40 -820 0 0 {name=p3 lab=blb}
C {devices/ipin.sym} 40 -780 0 0 {name=p4 lab=xd}
C {devices/iopin.sym} 40 -740 0 0 {name=p5 lab=colp}
C {devices/iopin.sym} 40 -700 0 0 {name=p6 lab=coln}
C {devices/iopin.sym} 40 -660 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} 40 -620 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -800 0 0 {name=Mpullup_q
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
C {devices/lab_pin.sym} 320 -830 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -770 0 1 {name=l2 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 280 -800 0 0 {name=l3 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 320 -800 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -620 0 0 {name=Mpulldown_q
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
C {devices/lab_pin.sym} 320 -650 0 1 {name=l5 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 320 -590 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 -620 0 0 {name=l7 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 320 -620 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -440 0 0 {name=Maccess_q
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
C {devices/lab_pin.sym} 320 -470 0 1 {name=l9 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 320 -410 0 1 {name=l10 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 280 -440 0 0 {name=l11 sig_type=std_logic lab=wl}
C {devices/lab_pin.sym} 320 -440 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -800 0 0 {name=Mpullup_qb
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
C {devices/lab_pin.sym} 580 -830 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -770 0 1 {name=l14 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 540 -800 0 0 {name=l15 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 580 -800 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -620 0 0 {name=Mpulldown_qb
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
C {devices/lab_pin.sym} 580 -650 0 1 {name=l17 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 580 -590 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 -620 0 0 {name=l19 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 580 -620 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -440 0 0 {name=Maccess_qb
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
C {devices/lab_pin.sym} 580 -470 0 1 {name=l21 sig_type=std_logic lab=blb}
C {devices/lab_pin.sym} 580 -410 0 1 {name=l22 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 540 -440 0 0 {name=l23 sig_type=std_logic lab=wl}
C {devices/lab_pin.sym} 580 -440 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -800 0 0 {name=Mnand_up_q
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
C {devices/lab_pin.sym} 840 -830 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 840 -770 0 1 {name=l26 sig_type=std_logic lab=nand}
C {devices/lab_pin.sym} 800 -800 0 0 {name=l27 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 840 -800 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -800 0 0 {name=Mnand_up_xd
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
C {devices/lab_pin.sym} 1100 -830 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 -770 0 1 {name=l30 sig_type=std_logic lab=nand}
C {devices/lab_pin.sym} 1060 -800 0 0 {name=l31 sig_type=std_logic lab=xd}
C {devices/lab_pin.sym} 1100 -800 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -620 0 0 {name=Mnand_down_xd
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
C {devices/lab_pin.sym} 840 -650 0 1 {name=l33 sig_type=std_logic lab=nand}
C {devices/lab_pin.sym} 840 -590 0 1 {name=l34 sig_type=std_logic lab=stack}
C {devices/lab_pin.sym} 800 -620 0 0 {name=l35 sig_type=std_logic lab=xd}
C {devices/lab_pin.sym} 840 -620 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -440 0 0 {name=Mnand_down_q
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
C {devices/lab_pin.sym} 840 -470 0 1 {name=l37 sig_type=std_logic lab=stack}
C {devices/lab_pin.sym} 840 -410 0 1 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 -440 0 0 {name=l39 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 840 -440 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -800 0 0 {name=Mactive_up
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
C {devices/lab_pin.sym} 1360 -830 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1360 -770 0 1 {name=l42 sig_type=std_logic lab=active}
C {devices/lab_pin.sym} 1320 -800 0 0 {name=l43 sig_type=std_logic lab=nand}
C {devices/lab_pin.sym} 1360 -800 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -620 0 0 {name=Mactive_down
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
C {devices/lab_pin.sym} 1360 -650 0 1 {name=l45 sig_type=std_logic lab=active}
C {devices/lab_pin.sym} 1360 -590 0 1 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 -620 0 0 {name=l47 sig_type=std_logic lab=nand}
C {devices/lab_pin.sym} 1360 -620 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -800 0 0 {name=Mplate_n_up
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
C {devices/lab_pin.sym} 1620 -830 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 -770 0 1 {name=l50 sig_type=std_logic lab=plate_n}
C {devices/lab_pin.sym} 1580 -800 0 0 {name=l51 sig_type=std_logic lab=active}
C {devices/lab_pin.sym} 1620 -800 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -620 0 0 {name=Mplate_n_down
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
C {devices/lab_pin.sym} 1620 -650 0 1 {name=l53 sig_type=std_logic lab=plate_n}
C {devices/lab_pin.sym} 1620 -590 0 1 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 -620 0 0 {name=l55 sig_type=std_logic lab=active}
C {devices/lab_pin.sym} 1620 -620 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -300 0 0 {name=Mpass_n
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
C {devices/lab_pin.sym} 1360 -330 0 1 {name=l57 sig_type=std_logic lab=nand}
C {devices/lab_pin.sym} 1360 -270 0 1 {name=l58 sig_type=std_logic lab=delayed}
C {devices/lab_pin.sym} 1320 -300 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1360 -300 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -120 0 0 {name=Mpass_p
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
C {devices/lab_pin.sym} 1360 -150 0 1 {name=l61 sig_type=std_logic lab=delayed}
C {devices/lab_pin.sym} 1360 -90 0 1 {name=l62 sig_type=std_logic lab=nand}
C {devices/lab_pin.sym} 1320 -120 0 0 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1360 -120 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -300 0 0 {name=Mplate_p_up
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
C {devices/lab_pin.sym} 1620 -330 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 -270 0 1 {name=l66 sig_type=std_logic lab=plate_p}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l67 sig_type=std_logic lab=delayed}
C {devices/lab_pin.sym} 1620 -300 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -120 0 0 {name=Mplate_p_down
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
C {devices/lab_pin.sym} 1620 -150 0 1 {name=l69 sig_type=std_logic lab=plate_p}
C {devices/lab_pin.sym} 1620 -90 0 1 {name=l70 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 -120 0 0 {name=l71 sig_type=std_logic lab=delayed}
C {devices/lab_pin.sym} 1620 -120 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1900 -300 0 0 {name=Cplus model=cap_cmim w=2.2e-6 l=2.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -330 0 1 {name=l73 sig_type=std_logic lab=colp}
C {devices/lab_pin.sym} 1900 -270 0 1 {name=l74 sig_type=std_logic lab=plate_p}
C {sg13g2_pr/cap_cmim.sym} 1900 -700 0 0 {name=Cminus model=cap_cmim w=2.2e-6 l=2.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -730 0 1 {name=l75 sig_type=std_logic lab=coln}
C {devices/lab_pin.sym} 1900 -670 0 1 {name=l76 sig_type=std_logic lab=plate_n}
