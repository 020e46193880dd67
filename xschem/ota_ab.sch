v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fvf tail} 140 -1380 0 0 0.3 0.3 {}
T {input pair, m = 1} 400 -1380 0 0 0.3 0.3 {}
T {outn side: n = 2 pmos mirror, k = 2 fold} 960 -1380 0 0 0.3 0.3 {}
T {outp side} 1360 -1380 0 0 0.3 0.3 {}
T {pmos mirror diodes} 1760 -1380 0 0 0.3 0.3 {}
T {power-down} 2240 -1380 0 0 0.3 0.3 {}
T {nmos mirror diodes, m = 1} 520 -620 0 0 0.3 0.3 {}
T {small drop at 75 uA} 240 -1240 0 0 0.2 0.2 {}
T {4 Ia + I12, narrow for Vsg, M11 at ff} 240 -1120 0 0 0.2 0.2 {}
T {M1 density, Ia = I12} 140 -980 0 0 0.2 0.2 {}
T {Ia = I12, 15 uA} 420 -1040 0 0 0.2 0.2 {}
T {same as M1} 680 -1040 0 0 0.2 0.2 {}
T {self-cascode on vbn, low fvf_drive at ss} 140 -780 0 0 0.2 0.2 {}
T {as 12u/2u with M12c, 15 uA} 140 -640 0 0 0.2 0.2 {}
T {wide-swing cascode} 600 -800 0 0 0.2 0.2 {}
T {mirror unit, L for pole} 600 -660 0 0 0.2 0.2 {}
T {wide-swing cascode} 840 -800 0 0 0.2 0.2 {}
T {mirror unit, L for pole} 840 -660 0 0 0.2 0.2 {}
T {n = 2} 1040 -1220 0 0 0.2 0.2 {}
T {L for gain} 1040 -1100 0 0 0.2 0.2 {}
T {L for gain} 1040 -840 0 0 0.2 0.2 {}
T {CM balance at vcmfb = vbn} 1040 -660 0 0 0.2 0.2 {}
T {k = 2} 1140 -640 0 0 0.2 0.2 {}
T {0.4 pF, margin with Ch across Cint} 1200 -900 0 0 0.2 0.2 {}
T {n = 2} 1440 -1220 0 0 0.2 0.2 {}
T {L for gain} 1440 -1100 0 0 0.2 0.2 {}
T {L for gain} 1440 -840 0 0 0.2 0.2 {}
T {CM balance at vcmfb = vbn} 1440 -660 0 0 0.2 0.2 {}
T {k = 2} 1540 -640 0 0 0.2 0.2 {}
T {0.4 pF, margin with Ch across Cint} 1580 -900 0 0 0.2 0.2 {}
T {mirror unit} 1840 -1220 0 0 0.2 0.2 {}
T {wide-swing cascode} 1840 -1100 0 0 0.2 0.2 {}
T {wide-swing cascode} 1840 -840 0 0 0.2 0.2 {}
T {m = 1} 1840 -660 0 0 0.2 0.2 {}
T {mirror unit} 2140 -1220 0 0 0.2 0.2 {}
T {wide-swing cascode} 2140 -1100 0 0 0.2 0.2 {}
T {wide-swing cascode} 2140 -840 0 0 0.2 0.2 {}
T {m = 1} 2140 -660 0 0 0.2 0.2 {}
T {minimum} 2330 -1220 0 0 0.2 0.2 {}
T {minimum} 2330 -660 0 0 0.2 0.2 {}
T {small, light load} 2460 -1240 0 0 0.2 0.2 {}
T {small, light load} 2460 -640 0 0 0.2 0.2 {}
N 150 -1300 2600 -1300 {lab=vdd}
N 150 -500 2600 -500 {lab=vss}
N 220 -1300 220 -1230 {lab=vdd}
N 220 -1170 220 -1110 {lab=shunt_source}
N 220 -1050 220 -1000 {lab=tail}
N 220 -1200 250 -1200 {lab=vdd}
N 220 -1080 250 -1080 {lab=vdd}
N 150 -1080 180 -1080 {lab=fvf_gate}
N 220 -1000 820 -1000 {lab=tail}
N 320 -1000 320 -970 {lab=tail}
N 320 -940 350 -940 {lab=tail}
N 460 -1000 460 -970 {lab=tail}
N 460 -940 490 -940 {lab=tail}
N 580 -1000 580 -970 {lab=tail}
N 580 -940 610 -940 {lab=tail}
N 700 -1000 700 -970 {lab=tail}
N 700 -940 730 -940 {lab=tail}
N 820 -1000 820 -970 {lab=tail}
N 820 -940 850 -940 {lab=tail}
N 250 -940 280 -940 {lab=vtail}
N 320 -910 320 -850 {lab=fvf_drive}
N 320 -870 370 -870 {lab=fvf_drive}
N 320 -790 320 -730 {lab=tail_sink}
N 320 -670 320 -500 {lab=vss}
N 280 -820 280 -700 {lab=vbn}
N 240 -760 280 -760 {lab=vbn}
N 320 -820 350 -820 {lab=vss}
N 320 -700 350 -700 {lab=vss}
N 460 -910 460 -880 {lab=fold1}
N 700 -910 700 -880 {lab=fold2}
N 580 -910 580 -850 {lab=nmirror_p}
N 580 -790 580 -730 {lab=mid4a}
N 580 -670 580 -500 {lab=vss}
N 540 -700 520 -700 {lab=nmirror_p}
N 520 -700 520 -880 {lab=nmirror_p}
N 520 -880 580 -880 {lab=nmirror_p}
N 580 -820 610 -820 {lab=vss}
N 580 -700 610 -700 {lab=vss}
N 820 -910 820 -850 {lab=nmirror_n}
N 820 -790 820 -730 {lab=mid3a}
N 820 -670 820 -500 {lab=vss}
N 780 -700 760 -700 {lab=nmirror_n}
N 760 -700 760 -880 {lab=nmirror_n}
N 760 -880 820 -880 {lab=nmirror_n}
N 820 -820 850 -820 {lab=vss}
N 820 -700 850 -700 {lab=vss}
N 1000 -1300 1000 -1210 {lab=vdd}
N 1000 -1150 1000 -1090 {lab=mid9}
N 1000 -1030 1000 -890 {lab=outn}
N 1000 -830 1000 -730 {lab=fold1}
N 1000 -670 1000 -500 {lab=vss}
N 1000 -1180 1030 -1180 {lab=vdd}
N 1000 -1060 1030 -1060 {lab=vdd}
N 1000 -860 1030 -860 {lab=vss}
N 1000 -700 1030 -700 {lab=vss}
N 1000 -780 1120 -780 {lab=fold1}
N 1120 -780 1120 -730 {lab=fold1}
N 1120 -670 1120 -500 {lab=vss}
N 1120 -700 1150 -700 {lab=vss}
N 1000 -960 1180 -960 {lab=outn}
N 1180 -960 1180 -930 {lab=outn}
N 1180 -960 1240 -960 {lab=outn}
N 1400 -1300 1400 -1210 {lab=vdd}
N 1400 -1150 1400 -1090 {lab=mid10}
N 1400 -1030 1400 -890 {lab=outp}
N 1400 -830 1400 -730 {lab=fold2}
N 1400 -670 1400 -500 {lab=vss}
N 1400 -1180 1430 -1180 {lab=vdd}
N 1400 -1060 1430 -1060 {lab=vdd}
N 1400 -860 1430 -860 {lab=vss}
N 1400 -700 1430 -700 {lab=vss}
N 1400 -780 1520 -780 {lab=fold2}
N 1520 -780 1520 -730 {lab=fold2}
N 1520 -670 1520 -500 {lab=vss}
N 1520 -700 1550 -700 {lab=vss}
N 1400 -960 1560 -960 {lab=outp}
N 1560 -960 1560 -930 {lab=outp}
N 1560 -960 1620 -960 {lab=outp}
N 1800 -1300 1800 -1210 {lab=vdd}
N 1800 -1150 1800 -1090 {lab=mid9b}
N 1800 -1030 1800 -890 {lab=pmirror_n}
N 1800 -830 1800 -730 {lab=mid3b}
N 1800 -670 1800 -500 {lab=vss}
N 1800 -1180 1830 -1180 {lab=vdd}
N 1800 -1060 1830 -1060 {lab=vdd}
N 1800 -860 1830 -860 {lab=vss}
N 1800 -700 1830 -700 {lab=vss}
N 1760 -1180 1740 -1180 {lab=pmirror_n}
N 1740 -1180 1740 -960 {lab=pmirror_n}
N 1740 -960 1800 -960 {lab=pmirror_n}
N 2100 -1300 2100 -1210 {lab=vdd}
N 2100 -1150 2100 -1090 {lab=mid10b}
N 2100 -1030 2100 -890 {lab=pmirror_p}
N 2100 -830 2100 -730 {lab=mid4b}
N 2100 -670 2100 -500 {lab=vss}
N 2100 -1180 2130 -1180 {lab=vdd}
N 2100 -1060 2130 -1060 {lab=vdd}
N 2100 -860 2130 -860 {lab=vss}
N 2100 -700 2130 -700 {lab=vss}
N 2060 -1180 2040 -1180 {lab=pmirror_p}
N 2040 -1180 2040 -960 {lab=pmirror_p}
N 2040 -960 2100 -960 {lab=pmirror_p}
N 2300 -1300 2300 -1210 {lab=vdd}
N 2300 -1150 2300 -730 {lab=pd_b}
N 2300 -670 2300 -500 {lab=vss}
N 2260 -1180 2260 -700 {lab=pd}
N 2220 -940 2260 -940 {lab=pd}
N 2300 -940 2330 -940 {lab=pd_b}
N 2300 -1180 2330 -1180 {lab=vdd}
N 2300 -700 2330 -700 {lab=vss}
N 2440 -1300 2440 -1210 {lab=vdd}
N 2440 -670 2440 -500 {lab=vss}
N 2440 -1180 2470 -1180 {lab=vdd}
N 2440 -700 2470 -700 {lab=vss}
N 2560 -1300 2560 -1210 {lab=vdd}
N 2560 -670 2560 -500 {lab=vss}
N 2560 -1180 2590 -1180 {lab=vdd}
N 2560 -700 2590 -700 {lab=vss}
C {devices/iopin.sym} 150 -1300 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 150 -500 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 420 -940 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} 660 -940 0 0 {name=p4 lab=inn}
C {devices/opin.sym} 1620 -960 0 0 {name=p5 lab=outp}
C {devices/opin.sym} 1240 -960 0 0 {name=p6 lab=outn}
C {devices/ipin.sym} 960 -700 0 0 {name=p7 lab=vcmfb}
C {devices/ipin.sym} 250 -940 0 0 {name=p8 lab=vtail}
C {devices/ipin.sym} 240 -760 0 0 {name=p9 lab=vbn}
C {devices/ipin.sym} 960 -860 0 0 {name=p10 lab=vbnc}
C {devices/ipin.sym} 960 -1060 0 0 {name=p11 lab=vbpc}
C {devices/ipin.sym} 2220 -940 0 0 {name=p12 lab=pd}
C {devices/opin.sym} 370 -870 0 0 {name=p13 lab=fvf_drive}
C {devices/ipin.sym} 150 -1080 0 0 {name=p14 lab=fvf_gate}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -1200 0 0 {name=Mtail_switch
l=0.13u
w=16u
ng=8
m=1
as=3.06p
ad=3.06p
ps=21.06u
pd=21.06u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -1080 0 0 {name=M13
l=0.13u
w=2u
ng=2
m=1
as=0.51p
ad=0.51p
ps=4.02u
pd=4.02u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -940 0 0 {name=M11
l=0.2u
w=8u
ng=4
m=1
as=1.7p
ad=1.7p
ps=11.7u
pd=11.7u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -940 0 0 {name=M1
l=0.2u
w=8u
ng=4
m=1
as=1.7p
ad=1.7p
ps=11.7u
pd=11.7u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -940 0 0 {name=M1a
l=0.2u
w=8u
ng=4
m=1
as=1.7p
ad=1.7p
ps=11.7u
pd=11.7u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -940 0 0 {name=M2
l=0.2u
w=8u
ng=4
m=1
as=1.7p
ad=1.7p
ps=11.7u
pd=11.7u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -940 0 0 {name=M2a
l=0.2u
w=8u
ng=4
m=1
as=1.7p
ad=1.7p
ps=11.7u
pd=11.7u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -820 0 0 {name=M12c
l=1u
w=12u
ng=4
m=1
as=2.55p
ad=2.55p
ps=16.7u
pd=16.7u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -700 0 0 {name=M12
l=1u
w=12u
ng=4
m=1
as=2.55p
ad=2.55p
ps=16.7u
pd=16.7u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -820 0 0 {name=M6a
l=0.5u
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
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -700 0 0 {name=M4a
l=0.2u
w=2u
ng=2
m=1
as=0.51p
ad=0.51p
ps=4.02u
pd=4.02u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -820 0 0 {name=M5a
l=0.5u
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
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -700 0 0 {name=M3a
l=0.2u
w=2u
ng=2
m=1
as=0.51p
ad=0.51p
ps=4.02u
pd=4.02u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 -1180 0 0 {name=M9
l=0.15u
w=6u
ng=4
m=1
as=1.275p
ad=1.275p
ps=9.2u
pd=9.2u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 -1060 0 0 {name=M7
l=0.3u
w=10u
ng=4
m=1
as=2.125p
ad=2.125p
ps=14.2u
pd=14.2u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -860 0 0 {name=M5
l=0.5u
w=8u
ng=4
m=1
as=1.7p
ad=1.7p
ps=11.7u
pd=11.7u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -700 0 0 {name=M3c
l=1u
w=6.7u
ng=4
m=1
as=1.4238p
ad=1.4238p
ps=10.075u
pd=10.075u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -700 0 0 {name=M3
l=0.2u
w=4u
ng=4
m=1
as=0.85p
ad=0.85p
ps=6.7u
pd=6.7u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/cap_cmim.sym} 1180 -900 0 0 {name=Ccomp_n
model=cap_cmim
w=16u
l=16u
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 -1180 0 0 {name=M10
l=0.15u
w=6u
ng=4
m=1
as=1.275p
ad=1.275p
ps=9.2u
pd=9.2u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 -1060 0 0 {name=M8
l=0.3u
w=10u
ng=4
m=1
as=2.125p
ad=2.125p
ps=14.2u
pd=14.2u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 -860 0 0 {name=M6
l=0.5u
w=8u
ng=4
m=1
as=1.7p
ad=1.7p
ps=11.7u
pd=11.7u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 -700 0 0 {name=M4c
l=1u
w=6.7u
ng=4
m=1
as=1.4238p
ad=1.4238p
ps=10.075u
pd=10.075u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -700 0 0 {name=M4
l=0.2u
w=4u
ng=4
m=1
as=0.85p
ad=0.85p
ps=6.7u
pd=6.7u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/cap_cmim.sym} 1560 -900 0 0 {name=Ccomp_p
model=cap_cmim
w=16u
l=16u
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 -1180 0 0 {name=M9b
l=0.15u
w=3u
ng=2
m=1
as=0.765p
ad=0.765p
ps=5.52u
pd=5.52u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 -1060 0 0 {name=M7b
l=0.3u
w=5u
ng=2
m=1
as=1.275p
ad=1.275p
ps=8.52u
pd=8.52u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 -860 0 0 {name=M5b
l=0.5u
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
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 -700 0 0 {name=M3b
l=0.2u
w=2u
ng=2
m=1
as=0.51p
ad=0.51p
ps=4.02u
pd=4.02u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 -1180 0 0 {name=M10b
l=0.15u
w=3u
ng=2
m=1
as=0.765p
ad=0.765p
ps=5.52u
pd=5.52u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 -1060 0 0 {name=M8b
l=0.3u
w=5u
ng=2
m=1
as=1.275p
ad=1.275p
ps=8.52u
pd=8.52u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 -860 0 0 {name=M6b
l=0.5u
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
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 -700 0 0 {name=M4b
l=0.2u
w=2u
ng=2
m=1
as=0.51p
ad=0.51p
ps=4.02u
pd=4.02u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 -1180 0 0 {name=Minv_p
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
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 -700 0 0 {name=Minv_n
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
C {sg13g2_pr/sg13_lv_pmos.sym} 2420 -1180 0 0 {name=Moff_pn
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
C {sg13g2_pr/sg13_lv_pmos.sym} 2540 -1180 0 0 {name=Moff_pp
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
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 -700 0 0 {name=Moff_np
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
C {sg13g2_pr/sg13_lv_nmos.sym} 2540 -700 0 0 {name=Moff_nn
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
C {devices/lab_pin.sym} 180 -1200 0 0 {name=l1 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 250 -1200 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 250 -1080 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 350 -940 0 1 {name=l4 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 490 -940 0 1 {name=l5 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 610 -940 0 1 {name=l6 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 730 -940 0 1 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 850 -940 0 1 {name=l8 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 540 -940 0 0 {name=l9 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 780 -940 0 0 {name=l10 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 500 -1000 0 1 {name=l11 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 350 -820 0 1 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 350 -700 0 1 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 460 -880 0 1 {name=l14 sig_type=std_logic lab=fold1}
C {devices/lab_pin.sym} 700 -880 0 1 {name=l15 sig_type=std_logic lab=fold2}
C {devices/lab_pin.sym} 540 -820 0 0 {name=l16 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 610 -820 0 1 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 610 -700 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 -820 0 0 {name=l19 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 850 -820 0 1 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 850 -700 0 1 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 -760 0 1 {name=l22 sig_type=std_logic lab=mid4a}
C {devices/lab_pin.sym} 820 -760 0 1 {name=l23 sig_type=std_logic lab=mid3a}
C {devices/lab_pin.sym} 320 -760 0 1 {name=l24 sig_type=std_logic lab=tail_sink}
C {devices/lab_pin.sym} 220 -1140 0 1 {name=l25 sig_type=std_logic lab=shunt_source}
C {devices/lab_pin.sym} 960 -1180 0 0 {name=l26 sig_type=std_logic lab=pmirror_n}
C {devices/lab_pin.sym} 1080 -700 0 0 {name=l27 sig_type=std_logic lab=nmirror_n}
C {devices/lab_pin.sym} 1060 -780 0 1 {name=l28 sig_type=std_logic lab=fold1}
C {devices/lab_pin.sym} 1000 -1120 0 1 {name=l29 sig_type=std_logic lab=mid9}
C {devices/lab_pin.sym} 1360 -1180 0 0 {name=l30 sig_type=std_logic lab=pmirror_p}
C {devices/lab_pin.sym} 1360 -1060 0 0 {name=l31 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 1360 -860 0 0 {name=l32 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 1360 -700 0 0 {name=l33 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 1480 -700 0 0 {name=l34 sig_type=std_logic lab=nmirror_p}
C {devices/lab_pin.sym} 1460 -780 0 1 {name=l35 sig_type=std_logic lab=fold2}
C {devices/lab_pin.sym} 1400 -1120 0 1 {name=l36 sig_type=std_logic lab=mid10}
C {devices/lab_pin.sym} 1180 -870 0 1 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1560 -870 0 1 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1760 -1060 0 0 {name=l39 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 1760 -860 0 0 {name=l40 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 1760 -700 0 0 {name=l41 sig_type=std_logic lab=nmirror_p}
C {devices/lab_pin.sym} 1800 -1120 0 1 {name=l42 sig_type=std_logic lab=mid9b}
C {devices/lab_pin.sym} 1800 -780 0 1 {name=l43 sig_type=std_logic lab=mid3b}
C {devices/lab_pin.sym} 1800 -960 0 1 {name=l44 sig_type=std_logic lab=pmirror_n}
C {devices/lab_pin.sym} 2060 -1060 0 0 {name=l45 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 2060 -860 0 0 {name=l46 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 2060 -700 0 0 {name=l47 sig_type=std_logic lab=nmirror_n}
C {devices/lab_pin.sym} 2100 -1120 0 1 {name=l48 sig_type=std_logic lab=mid10b}
C {devices/lab_pin.sym} 2100 -780 0 1 {name=l49 sig_type=std_logic lab=mid4b}
C {devices/lab_pin.sym} 2100 -960 0 1 {name=l50 sig_type=std_logic lab=pmirror_p}
C {devices/lab_pin.sym} 2330 -940 0 1 {name=l51 sig_type=std_logic lab=pd_b}
C {devices/lab_pin.sym} 2400 -1180 0 0 {name=l52 sig_type=std_logic lab=pd_b}
C {devices/lab_pin.sym} 2520 -1180 0 0 {name=l53 sig_type=std_logic lab=pd_b}
C {devices/lab_pin.sym} 2400 -700 0 0 {name=l54 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 2520 -700 0 0 {name=l55 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 2440 -1150 0 1 {name=l56 sig_type=std_logic lab=pmirror_n}
C {devices/lab_pin.sym} 2560 -1150 0 1 {name=l57 sig_type=std_logic lab=pmirror_p}
C {devices/lab_pin.sym} 2440 -730 0 1 {name=l58 sig_type=std_logic lab=nmirror_p}
C {devices/lab_pin.sym} 2560 -730 0 1 {name=l59 sig_type=std_logic lab=nmirror_n}
C {devices/lab_pin.sym} 580 -880 0 1 {name=l60 sig_type=std_logic lab=nmirror_p}
C {devices/lab_pin.sym} 820 -880 0 1 {name=l61 sig_type=std_logic lab=nmirror_n}
C {devices/lab_pin.sym} 1030 -1180 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1030 -1060 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1430 -1180 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1430 -1060 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1830 -1180 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1830 -1060 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2130 -1180 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2130 -1060 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2330 -1180 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2470 -1180 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2590 -1180 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1030 -860 0 1 {name=l73 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1030 -700 0 1 {name=l74 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1150 -700 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1430 -860 0 1 {name=l76 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1430 -700 0 1 {name=l77 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1550 -700 0 1 {name=l78 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1830 -860 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1830 -700 0 1 {name=l80 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2130 -860 0 1 {name=l81 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2130 -700 0 1 {name=l82 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2330 -700 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2470 -700 0 1 {name=l84 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2590 -700 0 1 {name=l85 sig_type=std_logic lab=vss}
C {sg13g2_pr/annotate_fet_params.sym} 60 -1000 0 0 {name=annot1 ref=M11}
C {sg13g2_pr/annotate_fet_params.sym} 420 -1100 0 0 {name=annot2 ref=M1}
C {sg13g2_pr/annotate_fet_params.sym} 640 -1100 0 0 {name=annot3 ref=M2}
C {sg13g2_pr/annotate_fet_params.sym} 60 -860 0 0 {name=annot4 ref=M12c}
C {sg13g2_pr/annotate_fet_params.sym} 40 -1160 0 0 {name=annot5 ref=M13}
C {sg13g2_pr/annotate_fet_params.sym} 1040 -1260 0 0 {name=annot6 ref=M9}
C {sg13g2_pr/annotate_fet_params.sym} 1040 -1020 0 0 {name=annot7 ref=M7}
C {sg13g2_pr/annotate_fet_params.sym} 1040 -920 0 0 {name=annot8 ref=M5}
C {sg13g2_pr/annotate_fet_params.sym} 1040 -760 0 0 {name=annot9 ref=M3c}
