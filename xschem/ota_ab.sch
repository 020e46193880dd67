v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -1400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -1360 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -1320 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} 40 -1280 0 0 {name=p4 lab=inn}
C {devices/opin.sym} 40 -1240 0 0 {name=p5 lab=outp}
C {devices/opin.sym} 40 -1200 0 0 {name=p6 lab=outn}
C {devices/ipin.sym} 40 -1160 0 0 {name=p7 lab=vcmfb}
C {devices/ipin.sym} 40 -1120 0 0 {name=p8 lab=vcmi}
C {devices/ipin.sym} 40 -1080 0 0 {name=p9 lab=vbn}
C {devices/ipin.sym} 40 -1040 0 0 {name=p10 lab=vbnc}
C {devices/ipin.sym} 40 -1000 0 0 {name=p11 lab=vbpc}
C {devices/ipin.sym} 40 -960 0 0 {name=p12 lab=pd}
T {input pair} 260 -1500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -1380 0 0 {name=M1
l=0.2u
w=4u
ng=2
m=1
as=1.02p
ad=1.02p
ps=7.02u
pd=7.02u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 320 -1410 0 1 {name=l1 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 280 -1380 0 0 {name=l2 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 320 -1350 0 1 {name=l3 sig_type=std_logic lab=fold1}
C {devices/lab_pin.sym} 320 -1380 0 1 {name=l4 sig_type=std_logic lab=tail}
T {gm/Id 14 at Ia, L for ro} 360 -1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -1220 0 0 {name=M1a
l=0.2u
w=4u
ng=2
m=1
as=1.02p
ad=1.02p
ps=7.02u
pd=7.02u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 320 -1250 0 1 {name=l5 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 280 -1220 0 0 {name=l6 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 320 -1190 0 1 {name=l7 sig_type=std_logic lab=nmirror_p}
C {devices/lab_pin.sym} 320 -1220 0 1 {name=l8 sig_type=std_logic lab=tail}
T {same as M1} 360 -1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -1060 0 0 {name=M2
l=0.2u
w=4u
ng=2
m=1
as=1.02p
ad=1.02p
ps=7.02u
pd=7.02u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 320 -1090 0 1 {name=l9 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 280 -1060 0 0 {name=l10 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 320 -1030 0 1 {name=l11 sig_type=std_logic lab=fold2}
C {devices/lab_pin.sym} 320 -1060 0 1 {name=l12 sig_type=std_logic lab=tail}
T {same as M1} 360 -1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -900 0 0 {name=M2a
l=0.2u
w=4u
ng=2
m=1
as=1.02p
ad=1.02p
ps=7.02u
pd=7.02u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 320 -930 0 1 {name=l13 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 280 -900 0 0 {name=l14 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 320 -870 0 1 {name=l15 sig_type=std_logic lab=nmirror_n}
C {devices/lab_pin.sym} 320 -900 0 1 {name=l16 sig_type=std_logic lab=tail}
T {same as M1} 360 -920 0 0 0.2 0.2 {}
T {fvf tail} 600 -1500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -1380 0 0 {name=M11
l=0.2u
w=4u
ng=2
m=1
as=1.02p
ad=1.02p
ps=7.02u
pd=7.02u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 660 -1410 0 1 {name=l17 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 620 -1380 0 0 {name=l18 sig_type=std_logic lab=vcmi}
C {devices/lab_pin.sym} 660 -1350 0 1 {name=l19 sig_type=std_logic lab=shunt_gate}
C {devices/lab_pin.sym} 660 -1380 0 1 {name=l20 sig_type=std_logic lab=tail}
T {M1 density, Ia = I12} 700 -1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -1220 0 0 {name=M12c
l=0.3u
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
C {devices/lab_pin.sym} 660 -1250 0 1 {name=l21 sig_type=std_logic lab=shunt_gate}
C {devices/lab_pin.sym} 620 -1220 0 0 {name=l22 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 660 -1190 0 1 {name=l23 sig_type=std_logic lab=tail_sink}
C {devices/lab_pin.sym} 660 -1220 0 1 {name=l24 sig_type=std_logic lab=vss}
T {matches M3c drain level} 700 -1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -1060 0 0 {name=M12
l=1u
w=3u
ng=2
m=1
as=0.765p
ad=0.765p
ps=5.52u
pd=5.52u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 660 -1090 0 1 {name=l25 sig_type=std_logic lab=tail_sink}
C {devices/lab_pin.sym} 620 -1060 0 0 {name=l26 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 660 -1030 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 -1060 0 1 {name=l28 sig_type=std_logic lab=vss}
T {3 bias units, 15 uA} 700 -1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -900 0 0 {name=M13
l=0.13u
w=4u
ng=4
m=1
as=0.85p
ad=0.85p
ps=6.7u
pd=6.7u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 660 -930 0 1 {name=l29 sig_type=std_logic lab=shunt_source}
C {devices/lab_pin.sym} 620 -900 0 0 {name=l30 sig_type=std_logic lab=shunt_gate}
C {devices/lab_pin.sym} 660 -870 0 1 {name=l31 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 660 -900 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {4 Ia + I12 at Vsg 0.5} 700 -920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -740 0 0 {name=Mtail_switch
l=0.13u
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
C {devices/lab_pin.sym} 660 -770 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 -740 0 0 {name=l34 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 660 -710 0 1 {name=l35 sig_type=std_logic lab=shunt_source}
C {devices/lab_pin.sym} 660 -740 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {about 10 mV drop at 45 uA} 700 -760 0 0 0.2 0.2 {}
T {nmos mirror, inp side} 940 -1500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -1380 0 0 {name=M6a
l=0.5u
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
C {devices/lab_pin.sym} 1000 -1410 0 1 {name=l37 sig_type=std_logic lab=nmirror_p}
C {devices/lab_pin.sym} 960 -1380 0 0 {name=l38 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 1000 -1350 0 1 {name=l39 sig_type=std_logic lab=mid4a}
C {devices/lab_pin.sym} 1000 -1380 0 1 {name=l40 sig_type=std_logic lab=vss}
T {wide-swing cascode} 1040 -1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -1220 0 0 {name=M4a
l=0.2u
w=1u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1000 -1250 0 1 {name=l41 sig_type=std_logic lab=mid4a}
C {devices/lab_pin.sym} 960 -1220 0 0 {name=l42 sig_type=std_logic lab=nmirror_p}
C {devices/lab_pin.sym} 1000 -1190 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 -1220 0 1 {name=l44 sig_type=std_logic lab=vss}
T {mirror unit, L for pole} 1040 -1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -1060 0 0 {name=M4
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
C {devices/lab_pin.sym} 1000 -1090 0 1 {name=l45 sig_type=std_logic lab=fold2}
C {devices/lab_pin.sym} 960 -1060 0 0 {name=l46 sig_type=std_logic lab=nmirror_p}
C {devices/lab_pin.sym} 1000 -1030 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 -1060 0 1 {name=l48 sig_type=std_logic lab=vss}
T {k = 2} 1040 -1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -900 0 0 {name=M3b
l=0.2u
w=1u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1000 -930 0 1 {name=l49 sig_type=std_logic lab=mid3b}
C {devices/lab_pin.sym} 960 -900 0 0 {name=l50 sig_type=std_logic lab=nmirror_p}
C {devices/lab_pin.sym} 1000 -870 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 -900 0 1 {name=l52 sig_type=std_logic lab=vss}
T {m = 1} 1040 -920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -740 0 0 {name=M5b
l=0.5u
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
C {devices/lab_pin.sym} 1000 -770 0 1 {name=l53 sig_type=std_logic lab=pmirror_n}
C {devices/lab_pin.sym} 960 -740 0 0 {name=l54 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 1000 -710 0 1 {name=l55 sig_type=std_logic lab=mid3b}
C {devices/lab_pin.sym} 1000 -740 0 1 {name=l56 sig_type=std_logic lab=vss}
T {wide-swing cascode} 1040 -760 0 0 0.2 0.2 {}
T {nmos mirror, inn side} 1280 -1500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 -1380 0 0 {name=M5a
l=0.5u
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
C {devices/lab_pin.sym} 1340 -1410 0 1 {name=l57 sig_type=std_logic lab=nmirror_n}
C {devices/lab_pin.sym} 1300 -1380 0 0 {name=l58 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 1340 -1350 0 1 {name=l59 sig_type=std_logic lab=mid3a}
C {devices/lab_pin.sym} 1340 -1380 0 1 {name=l60 sig_type=std_logic lab=vss}
T {wide-swing cascode} 1380 -1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 -1220 0 0 {name=M3a
l=0.2u
w=1u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1340 -1250 0 1 {name=l61 sig_type=std_logic lab=mid3a}
C {devices/lab_pin.sym} 1300 -1220 0 0 {name=l62 sig_type=std_logic lab=nmirror_n}
C {devices/lab_pin.sym} 1340 -1190 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1340 -1220 0 1 {name=l64 sig_type=std_logic lab=vss}
T {mirror unit, L for pole} 1380 -1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 -1060 0 0 {name=M3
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
C {devices/lab_pin.sym} 1340 -1090 0 1 {name=l65 sig_type=std_logic lab=fold1}
C {devices/lab_pin.sym} 1300 -1060 0 0 {name=l66 sig_type=std_logic lab=nmirror_n}
C {devices/lab_pin.sym} 1340 -1030 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1340 -1060 0 1 {name=l68 sig_type=std_logic lab=vss}
T {k = 2} 1380 -1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 -900 0 0 {name=M4b
l=0.2u
w=1u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1340 -930 0 1 {name=l69 sig_type=std_logic lab=mid4b}
C {devices/lab_pin.sym} 1300 -900 0 0 {name=l70 sig_type=std_logic lab=nmirror_n}
C {devices/lab_pin.sym} 1340 -870 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1340 -900 0 1 {name=l72 sig_type=std_logic lab=vss}
T {m = 1} 1380 -920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 -740 0 0 {name=M6b
l=0.5u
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
C {devices/lab_pin.sym} 1340 -770 0 1 {name=l73 sig_type=std_logic lab=pmirror_p}
C {devices/lab_pin.sym} 1300 -740 0 0 {name=l74 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 1340 -710 0 1 {name=l75 sig_type=std_logic lab=mid4b}
C {devices/lab_pin.sym} 1340 -740 0 1 {name=l76 sig_type=std_logic lab=vss}
T {wide-swing cascode} 1380 -760 0 0 0.2 0.2 {}
T {pmos mirrors} 1620 -1500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 -1380 0 0 {name=M9b
l=0.15u
w=1.5u
ng=1
m=1
as=0.51p
ad=0.51p
ps=3.68u
pd=3.68u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1680 -1410 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1640 -1380 0 0 {name=l78 sig_type=std_logic lab=pmirror_n}
C {devices/lab_pin.sym} 1680 -1350 0 1 {name=l79 sig_type=std_logic lab=mid9b}
C {devices/lab_pin.sym} 1680 -1380 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {mirror unit} 1720 -1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 -1220 0 0 {name=M7b
l=0.3u
w=2.5u
ng=1
m=1
as=0.85p
ad=0.85p
ps=5.68u
pd=5.68u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1680 -1250 0 1 {name=l81 sig_type=std_logic lab=mid9b}
C {devices/lab_pin.sym} 1640 -1220 0 0 {name=l82 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 1680 -1190 0 1 {name=l83 sig_type=std_logic lab=pmirror_n}
C {devices/lab_pin.sym} 1680 -1220 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {wide-swing cascode} 1720 -1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 -1060 0 0 {name=M10b
l=0.15u
w=1.5u
ng=1
m=1
as=0.51p
ad=0.51p
ps=3.68u
pd=3.68u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1680 -1090 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1640 -1060 0 0 {name=l86 sig_type=std_logic lab=pmirror_p}
C {devices/lab_pin.sym} 1680 -1030 0 1 {name=l87 sig_type=std_logic lab=mid10b}
C {devices/lab_pin.sym} 1680 -1060 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {mirror unit} 1720 -1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 -900 0 0 {name=M8b
l=0.3u
w=2.5u
ng=1
m=1
as=0.85p
ad=0.85p
ps=5.68u
pd=5.68u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1680 -930 0 1 {name=l89 sig_type=std_logic lab=mid10b}
C {devices/lab_pin.sym} 1640 -900 0 0 {name=l90 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 1680 -870 0 1 {name=l91 sig_type=std_logic lab=pmirror_p}
C {devices/lab_pin.sym} 1680 -900 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {wide-swing cascode} 1720 -920 0 0 0.2 0.2 {}
T {output, outn side} 1960 -1500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -1380 0 0 {name=M9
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
C {devices/lab_pin.sym} 2020 -1410 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 -1380 0 0 {name=l94 sig_type=std_logic lab=pmirror_n}
C {devices/lab_pin.sym} 2020 -1350 0 1 {name=l95 sig_type=std_logic lab=mid9}
C {devices/lab_pin.sym} 2020 -1380 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {n = 2} 2060 -1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -1220 0 0 {name=M7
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
C {devices/lab_pin.sym} 2020 -1250 0 1 {name=l97 sig_type=std_logic lab=mid9}
C {devices/lab_pin.sym} 1980 -1220 0 0 {name=l98 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 2020 -1190 0 1 {name=l99 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2020 -1220 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {L for gain} 2060 -1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -1060 0 0 {name=M5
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
C {devices/lab_pin.sym} 2020 -1090 0 1 {name=l101 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1980 -1060 0 0 {name=l102 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 2020 -1030 0 1 {name=l103 sig_type=std_logic lab=fold1}
C {devices/lab_pin.sym} 2020 -1060 0 1 {name=l104 sig_type=std_logic lab=vss}
T {L for gain} 2060 -1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -900 0 0 {name=M3c
l=1u
w=3.35u
ng=2
m=1
as=0.8542p
ad=0.8542p
ps=6.045u
pd=6.045u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2020 -930 0 1 {name=l105 sig_type=std_logic lab=fold1}
C {devices/lab_pin.sym} 1980 -900 0 0 {name=l106 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 2020 -870 0 1 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 -900 0 1 {name=l108 sig_type=std_logic lab=vss}
T {CM balance at vcmfb = vbn} 2060 -920 0 0 0.2 0.2 {}
T {output, outp side} 2300 -1500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 -1380 0 0 {name=M10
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
C {devices/lab_pin.sym} 2360 -1410 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2320 -1380 0 0 {name=l110 sig_type=std_logic lab=pmirror_p}
C {devices/lab_pin.sym} 2360 -1350 0 1 {name=l111 sig_type=std_logic lab=mid10}
C {devices/lab_pin.sym} 2360 -1380 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {n = 2} 2400 -1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 -1220 0 0 {name=M8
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
C {devices/lab_pin.sym} 2360 -1250 0 1 {name=l113 sig_type=std_logic lab=mid10}
C {devices/lab_pin.sym} 2320 -1220 0 0 {name=l114 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 2360 -1190 0 1 {name=l115 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2360 -1220 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {L for gain} 2400 -1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 -1060 0 0 {name=M6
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
C {devices/lab_pin.sym} 2360 -1090 0 1 {name=l117 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2320 -1060 0 0 {name=l118 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 2360 -1030 0 1 {name=l119 sig_type=std_logic lab=fold2}
C {devices/lab_pin.sym} 2360 -1060 0 1 {name=l120 sig_type=std_logic lab=vss}
T {L for gain} 2400 -1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 -900 0 0 {name=M4c
l=1u
w=3.35u
ng=2
m=1
as=0.8542p
ad=0.8542p
ps=6.045u
pd=6.045u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2360 -930 0 1 {name=l121 sig_type=std_logic lab=fold2}
C {devices/lab_pin.sym} 2320 -900 0 0 {name=l122 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 2360 -870 0 1 {name=l123 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2360 -900 0 1 {name=l124 sig_type=std_logic lab=vss}
T {CM balance at vcmfb = vbn} 2400 -920 0 0 0.2 0.2 {}
T {power-down} 2640 -1500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2680 -1380 0 0 {name=Minv_p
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
C {devices/lab_pin.sym} 2700 -1410 0 1 {name=l125 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2660 -1380 0 0 {name=l126 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 2700 -1350 0 1 {name=l127 sig_type=std_logic lab=pd_b}
C {devices/lab_pin.sym} 2700 -1380 0 1 {name=l128 sig_type=std_logic lab=vdd}
T {minimum} 2740 -1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 -1220 0 0 {name=Minv_n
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
C {devices/lab_pin.sym} 2700 -1250 0 1 {name=l129 sig_type=std_logic lab=pd_b}
C {devices/lab_pin.sym} 2660 -1220 0 0 {name=l130 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 2700 -1190 0 1 {name=l131 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2700 -1220 0 1 {name=l132 sig_type=std_logic lab=vss}
T {minimum} 2740 -1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 -1060 0 0 {name=Moff_np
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
C {devices/lab_pin.sym} 2700 -1090 0 1 {name=l133 sig_type=std_logic lab=nmirror_p}
C {devices/lab_pin.sym} 2660 -1060 0 0 {name=l134 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 2700 -1030 0 1 {name=l135 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2700 -1060 0 1 {name=l136 sig_type=std_logic lab=vss}
T {small, light load} 2740 -1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 -900 0 0 {name=Moff_nn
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
C {devices/lab_pin.sym} 2700 -930 0 1 {name=l137 sig_type=std_logic lab=nmirror_n}
C {devices/lab_pin.sym} 2660 -900 0 0 {name=l138 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 2700 -870 0 1 {name=l139 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2700 -900 0 1 {name=l140 sig_type=std_logic lab=vss}
T {small, light load} 2740 -920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2680 -740 0 0 {name=Moff_pn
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
C {devices/lab_pin.sym} 2700 -770 0 1 {name=l141 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2660 -740 0 0 {name=l142 sig_type=std_logic lab=pd_b}
C {devices/lab_pin.sym} 2700 -710 0 1 {name=l143 sig_type=std_logic lab=pmirror_n}
C {devices/lab_pin.sym} 2700 -740 0 1 {name=l144 sig_type=std_logic lab=vdd}
T {small, light load} 2740 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2680 -580 0 0 {name=Moff_pp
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
C {devices/lab_pin.sym} 2700 -610 0 1 {name=l145 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2660 -580 0 0 {name=l146 sig_type=std_logic lab=pd_b}
C {devices/lab_pin.sym} 2700 -550 0 1 {name=l147 sig_type=std_logic lab=pmirror_p}
C {devices/lab_pin.sym} 2700 -580 0 1 {name=l148 sig_type=std_logic lab=vdd}
T {small, light load} 2740 -600 0 0 0.2 0.2 {}
T {load compensation} 2980 -1500 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 3020 -1380 0 0 {name=Ccomp_p
model=cap_cmim
w=9.95u
l=9.95u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 3020 -1410 0 0 {name=l149 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 3020 -1350 0 0 {name=l150 sig_type=std_logic lab=vss}
T {sets Cint-alone crossover} 3080 -1400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3020 -1220 0 0 {name=Ccomp_n
model=cap_cmim
w=9.95u
l=9.95u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 3020 -1250 0 0 {name=l151 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 3020 -1190 0 0 {name=l152 sig_type=std_logic lab=vss}
T {sets Cint-alone crossover} 3080 -1240 0 0 0.2 0.2 {}
