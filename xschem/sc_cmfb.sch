v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -900 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -880 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} 40 -860 0 0 {name=p3 lab=outp}
C {devices/iopin.sym} 40 -840 0 0 {name=p4 lab=outn}
C {devices/opin.sym} 40 -820 0 0 {name=p5 lab=vcmfb}
C {devices/ipin.sym} 40 -800 0 0 {name=p6 lab=vcmo}
C {devices/ipin.sym} 40 -780 0 0 {name=p7 lab=vbias}
C {devices/ipin.sym} 40 -760 0 0 {name=p8 lab=cm1}
C {devices/ipin.sym} 40 -740 0 0 {name=p9 lab=cm2}
C {devices/ipin.sym} 40 -720 0 0 {name=p10 lab=cm_init}
T {phase drivers} 200 -1000 0 0 0.3 0.3 {}
T {cm_init also closes the cm1 switches, so the refresh caps start precharged.\nThe output-side switches follow two inverters later, so the vcmfb-side switches\nopen first and their matched injections cancel in the refresh charge.} 200 -970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -820 0 0 {name=MNORp1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 240 -850 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 200 -820 0 0 {name=l2 lab=cm_init}
C {devices/lab_pin.sym} 240 -790 0 1 {name=l3 lab=refresh_mid}
C {devices/lab_pin.sym} 240 -820 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -720 0 0 {name=MNORp2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 240 -750 0 1 {name=l5 lab=refresh_mid}
C {devices/lab_pin.sym} 200 -720 0 0 {name=l6 lab=cm1}
C {devices/lab_pin.sym} 240 -690 0 1 {name=l7 lab=refresh_b}
C {devices/lab_pin.sym} 240 -720 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -620 0 0 {name=MNORn1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 240 -650 0 1 {name=l9 lab=refresh_b}
C {devices/lab_pin.sym} 200 -620 0 0 {name=l10 lab=cm1}
C {devices/lab_pin.sym} 240 -590 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 240 -620 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -620 0 0 {name=MNORn2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 400 -650 0 1 {name=l13 lab=refresh_b}
C {devices/lab_pin.sym} 360 -620 0 0 {name=l14 lab=cm_init}
C {devices/lab_pin.sym} 400 -590 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 400 -620 0 1 {name=l16 lab=vss}
T {series pMOS 2u for a 100 ps edge} 280 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -820 0 0 {name=MI1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 540 -850 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 500 -820 0 0 {name=l18 lab=refresh_b}
C {devices/lab_pin.sym} 540 -790 0 1 {name=l19 lab=refresh}
C {devices/lab_pin.sym} 540 -820 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -720 0 0 {name=MI1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 540 -750 0 1 {name=l21 lab=refresh}
C {devices/lab_pin.sym} 500 -720 0 0 {name=l22 lab=refresh_b}
C {devices/lab_pin.sym} 540 -690 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 540 -720 0 1 {name=l24 lab=vss}
T {early cm1 phase} 580 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -820 0 0 {name=MI2p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 740 -850 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 700 -820 0 0 {name=l26 lab=refresh}
C {devices/lab_pin.sym} 740 -790 0 1 {name=l27 lab=refresh_late_b}
C {devices/lab_pin.sym} 740 -820 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -720 0 0 {name=MI2n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 740 -750 0 1 {name=l29 lab=refresh_late_b}
C {devices/lab_pin.sym} 700 -720 0 0 {name=l30 lab=refresh}
C {devices/lab_pin.sym} 740 -690 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 740 -720 0 1 {name=l32 lab=vss}
T {late cm1 phase} 780 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -820 0 0 {name=MI3p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 940 -850 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 900 -820 0 0 {name=l34 lab=refresh_late_b}
C {devices/lab_pin.sym} 940 -790 0 1 {name=l35 lab=refresh_late}
C {devices/lab_pin.sym} 940 -820 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -720 0 0 {name=MI3n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 940 -750 0 1 {name=l37 lab=refresh_late}
C {devices/lab_pin.sym} 900 -720 0 0 {name=l38 lab=refresh_late_b}
C {devices/lab_pin.sym} 940 -690 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 940 -720 0 1 {name=l40 lab=vss}
T {drives 8u of nMOS gate} 980 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -620 0 0 {name=MI4p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 540 -650 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 500 -620 0 0 {name=l42 lab=cm2}
C {devices/lab_pin.sym} 540 -590 0 1 {name=l43 lab=cm2_b}
C {devices/lab_pin.sym} 540 -620 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -520 0 0 {name=MI4n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 540 -550 0 1 {name=l45 lab=cm2_b}
C {devices/lab_pin.sym} 500 -520 0 0 {name=l46 lab=cm2}
C {devices/lab_pin.sym} 540 -490 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 540 -520 0 1 {name=l48 lab=vss}
T {input buffer} 580 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -620 0 0 {name=MI5p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 740 -650 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 700 -620 0 0 {name=l50 lab=cm2_b}
C {devices/lab_pin.sym} 740 -590 0 1 {name=l51 lab=cm2_early}
C {devices/lab_pin.sym} 740 -620 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -520 0 0 {name=MI5n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 740 -550 0 1 {name=l53 lab=cm2_early}
C {devices/lab_pin.sym} 700 -520 0 0 {name=l54 lab=cm2_b}
C {devices/lab_pin.sym} 740 -490 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 740 -520 0 1 {name=l56 lab=vss}
T {early cm2 phase, same\nedge as refresh} 780 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -620 0 0 {name=MI6p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 940 -650 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 900 -620 0 0 {name=l58 lab=cm2_early}
C {devices/lab_pin.sym} 940 -590 0 1 {name=l59 lab=cm2_late_b}
C {devices/lab_pin.sym} 940 -620 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -520 0 0 {name=MI6n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 940 -550 0 1 {name=l61 lab=cm2_late_b}
C {devices/lab_pin.sym} 900 -520 0 0 {name=l62 lab=cm2_early}
C {devices/lab_pin.sym} 940 -490 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 940 -520 0 1 {name=l64 lab=vss}
T {late cm2 phase} 980 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -620 0 0 {name=MI8p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1140 -650 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1100 -620 0 0 {name=l66 lab=cm2_late_b}
C {devices/lab_pin.sym} 1140 -590 0 1 {name=l67 lab=cm2_late}
C {devices/lab_pin.sym} 1140 -620 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -520 0 0 {name=MI8n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1140 -550 0 1 {name=l69 lab=cm2_late}
C {devices/lab_pin.sym} 1100 -520 0 0 {name=l70 lab=cm2_late_b}
C {devices/lab_pin.sym} 1140 -490 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1140 -520 0 1 {name=l72 lab=vss}
T {drives 8u of nMOS gate} 1180 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -820 0 0 {name=MI7p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1140 -850 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 1100 -820 0 0 {name=l74 lab=cm_init}
C {devices/lab_pin.sym} 1140 -790 0 1 {name=l75 lab=cm_init_b}
C {devices/lab_pin.sym} 1140 -820 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -720 0 0 {name=MI7n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1140 -750 0 1 {name=l77 lab=cm_init_b}
C {devices/lab_pin.sym} 1100 -720 0 0 {name=l78 lab=cm_init}
C {devices/lab_pin.sym} 1140 -690 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1140 -720 0 1 {name=l80 lab=vss}
T {one 2u pMOS gate} 1180 -780 0 0 0.2 0.2 {}
T {sense caps} 200 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 240 -420 0 0 {name=Ccp model=cap_cmim w=5.7u l=5.7u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 -450 0 1 {name=l81 lab=vcmfb}
C {devices/lab_pin.sym} 240 -390 0 1 {name=l82 lab=outp}
T {50 fF, 1.7x Cs for a fast refresh\nbottom plate on the output} 270 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 540 -420 0 0 {name=Ccn model=cap_cmim w=5.7u l=5.7u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 540 -450 0 1 {name=l83 lab=vcmfb}
C {devices/lab_pin.sym} 540 -390 0 1 {name=l84 lab=outn}
T {50 fF} 570 -430 0 0 0.2 0.2 {}
T {refresh caps} 200 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 240 -260 0 0 {name=Csp model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 -290 0 1 {name=l85 lab=plus_vcmfb_side}
C {devices/lab_pin.sym} 240 -230 0 1 {name=l86 lab=plus_output_side}
T {30 fF, 80 fF on each output with Cc} 270 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 540 -260 0 0 {name=Csn model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 540 -290 0 1 {name=l87 lab=minus_vcmfb_side}
C {devices/lab_pin.sym} 540 -230 0 1 {name=l88 lab=minus_output_side}
T {30 fF} 570 -270 0 0 0.2 0.2 {}
T {refresh switches} 200 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -60 0 0 {name=MS1pn l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 240 -90 0 1 {name=l89 lab=plus_output_side}
C {devices/lab_pin.sym} 200 -60 0 0 {name=l90 lab=refresh_late}
C {devices/lab_pin.sym} 240 -30 0 1 {name=l91 lab=vcmo}
C {devices/lab_pin.sym} 240 -60 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 40 0 0 {name=MS1pp l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 240 10 0 1 {name=l93 lab=plus_output_side}
C {devices/lab_pin.sym} 200 40 0 0 {name=l94 lab=refresh_late_b}
C {devices/lab_pin.sym} 240 70 0 1 {name=l95 lab=vcmo}
C {devices/lab_pin.sym} 240 40 0 1 {name=l96 lab=vdd}
T {at VDD/2, 7k at ss} 280 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -60 0 0 {name=MS2pn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 440 -90 0 1 {name=l97 lab=plus_vcmfb_side}
C {devices/lab_pin.sym} 400 -60 0 0 {name=l98 lab=refresh}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l99 lab=vbias_local}
C {devices/lab_pin.sym} 440 -60 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 40 0 0 {name=MS2pp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 440 10 0 1 {name=l101 lab=plus_vcmfb_side}
C {devices/lab_pin.sym} 400 40 0 0 {name=l102 lab=refresh_b}
C {devices/lab_pin.sym} 440 70 0 1 {name=l103 lab=vbias_local}
C {devices/lab_pin.sym} 440 40 0 1 {name=l104 lab=vdd}
T {near vbias, 13k at ss,\nmatches MS4} 480 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -60 0 0 {name=MS3pn l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 640 -90 0 1 {name=l105 lab=plus_output_side}
C {devices/lab_pin.sym} 600 -60 0 0 {name=l106 lab=cm2_late}
C {devices/lab_pin.sym} 640 -30 0 1 {name=l107 lab=outp}
C {devices/lab_pin.sym} 640 -60 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 40 0 0 {name=MS3pp l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 640 10 0 1 {name=l109 lab=plus_output_side}
C {devices/lab_pin.sym} 600 40 0 0 {name=l110 lab=cm2_late_b}
C {devices/lab_pin.sym} 640 70 0 1 {name=l111 lab=outp}
C {devices/lab_pin.sym} 640 40 0 1 {name=l112 lab=vdd}
T {output swing, 7k at ss} 680 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -60 0 0 {name=MS4pn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 840 -90 0 1 {name=l113 lab=plus_vcmfb_side}
C {devices/lab_pin.sym} 800 -60 0 0 {name=l114 lab=cm2_early}
C {devices/lab_pin.sym} 840 -30 0 1 {name=l115 lab=vcmfb}
C {devices/lab_pin.sym} 840 -60 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 40 0 0 {name=MS4pp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 840 10 0 1 {name=l117 lab=plus_vcmfb_side}
C {devices/lab_pin.sym} 800 40 0 0 {name=l118 lab=cm2_b}
C {devices/lab_pin.sym} 840 70 0 1 {name=l119 lab=vcmfb}
C {devices/lab_pin.sym} 840 40 0 1 {name=l120 lab=vdd}
T {near vbias} 880 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 200 0 0 {name=MS1nn l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 240 170 0 1 {name=l121 lab=minus_output_side}
C {devices/lab_pin.sym} 200 200 0 0 {name=l122 lab=refresh_late}
C {devices/lab_pin.sym} 240 230 0 1 {name=l123 lab=vcmo}
C {devices/lab_pin.sym} 240 200 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 300 0 0 {name=MS1np l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 240 270 0 1 {name=l125 lab=minus_output_side}
C {devices/lab_pin.sym} 200 300 0 0 {name=l126 lab=refresh_late_b}
C {devices/lab_pin.sym} 240 330 0 1 {name=l127 lab=vcmo}
C {devices/lab_pin.sym} 240 300 0 1 {name=l128 lab=vdd}
T {at VDD/2} 280 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 200 0 0 {name=MS2nn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 440 170 0 1 {name=l129 lab=minus_vcmfb_side}
C {devices/lab_pin.sym} 400 200 0 0 {name=l130 lab=refresh}
C {devices/lab_pin.sym} 440 230 0 1 {name=l131 lab=vbias_local}
C {devices/lab_pin.sym} 440 200 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 300 0 0 {name=MS2np l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 440 270 0 1 {name=l133 lab=minus_vcmfb_side}
C {devices/lab_pin.sym} 400 300 0 0 {name=l134 lab=refresh_b}
C {devices/lab_pin.sym} 440 330 0 1 {name=l135 lab=vbias_local}
C {devices/lab_pin.sym} 440 300 0 1 {name=l136 lab=vdd}
T {near vbias} 480 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 200 0 0 {name=MS3nn l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 640 170 0 1 {name=l137 lab=minus_output_side}
C {devices/lab_pin.sym} 600 200 0 0 {name=l138 lab=cm2_late}
C {devices/lab_pin.sym} 640 230 0 1 {name=l139 lab=outn}
C {devices/lab_pin.sym} 640 200 0 1 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 300 0 0 {name=MS3np l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 640 270 0 1 {name=l141 lab=minus_output_side}
C {devices/lab_pin.sym} 600 300 0 0 {name=l142 lab=cm2_late_b}
C {devices/lab_pin.sym} 640 330 0 1 {name=l143 lab=outn}
C {devices/lab_pin.sym} 640 300 0 1 {name=l144 lab=vdd}
T {output swing} 680 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 200 0 0 {name=MS4nn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 840 170 0 1 {name=l145 lab=minus_vcmfb_side}
C {devices/lab_pin.sym} 800 200 0 0 {name=l146 lab=cm2_early}
C {devices/lab_pin.sym} 840 230 0 1 {name=l147 lab=vcmfb}
C {devices/lab_pin.sym} 840 200 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 300 0 0 {name=MS4np l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 840 270 0 1 {name=l149 lab=minus_vcmfb_side}
C {devices/lab_pin.sym} 800 300 0 0 {name=l150 lab=cm2_b}
C {devices/lab_pin.sym} 840 330 0 1 {name=l151 lab=vcmfb}
C {devices/lab_pin.sym} 840 300 0 1 {name=l152 lab=vdd}
T {near vbias} 880 240 0 0 0.2 0.2 {}
T {local bias node} 1000 -500 0 0 0.3 0.3 {}
T {The refresh switches take vbias through 10k and 50 fF, so their injection\nsplits as it does at vcmfb whatever the bias line looks like.} 1000 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 -380 0 0 {name=XRb w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1040 -410 0 1 {name=l153 lab=vbias}
C {devices/lab_pin.sym} 1040 -350 0 1 {name=l154 lab=vbias_local}
T {10k, 0.5 ns with Cb} 1070 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1240 -380 0 0 {name=Cb model=cap_cmim w=5.7u l=5.7u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1240 -410 0 1 {name=l155 lab=vbias_local}
C {devices/lab_pin.sym} 1240 -350 0 1 {name=l156 lab=vss}
T {50 fF, near the vcmfb node} 1270 -390 0 0 0.2 0.2 {}
T {start-up clamp} 1000 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 -60 0 0 {name=MS5n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1040 -90 0 1 {name=l157 lab=vcmfb}
C {devices/lab_pin.sym} 1000 -60 0 0 {name=l158 lab=cm_init}
C {devices/lab_pin.sym} 1040 -30 0 1 {name=l159 lab=vbias}
C {devices/lab_pin.sym} 1040 -60 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 40 0 0 {name=MS5p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1040 10 0 1 {name=l161 lab=vcmfb}
C {devices/lab_pin.sym} 1000 40 0 0 {name=l162 lab=cm_init_b}
C {devices/lab_pin.sym} 1040 70 0 1 {name=l163 lab=vbias}
C {devices/lab_pin.sym} 1040 40 0 1 {name=l164 lab=vdd}
T {vcmfb to vbias in wake-up} 1080 -20 0 0 0.2 0.2 {}
