v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {phase drivers} 100 -1420 0 0 0.3 0.3 {}
T {cm_init also closes the cm1 switches, so the refresh caps start precharged. Each phase waits for the other to open,} 100 -1390 0 0 0.2 0.2 {}
T {since the wake-up ticks have no gap. The output-side switches follow two inverters later, so the vcmfb-side switches} 100 -1370 0 0 0.2 0.2 {}
T {open first and their matched injections cancel in the refresh charge.} 100 -1350 0 0 0.2 0.2 {}
T {series pMOS 2u for a 100 ps edge} 240 -1280 0 0 0.2 0.2 {}
T {early cm1 phase, held until cm2 switches open} 480 -1280 0 0 0.2 0.2 {}
T {late cm1 phase} 760 -1240 0 0 0.2 0.2 {}
T {drives 6u of nMOS gate} 900 -1240 0 0 0.2 0.2 {}
T {input buffer} 200 -740 0 0 0.2 0.2 {}
T {early cm2 phase, held until cm1 switches open} 340 -780 0 0 0.2 0.2 {}
T {late cm2 phase} 620 -740 0 0 0.2 0.2 {}
T {drives 6u of nMOS gate} 760 -760 0 0 0.2 0.2 {}
T {one 2u pMOS gate} 960 -740 0 0 0.2 0.2 {}
T {refresh switches and capacitors, plus side} 260 -340 0 0 0.3 0.3 {}
T {minus side} 260 160 0 0 0.3 0.3 {}
T {refresh caps: 100 fF, about half the vcmfb charge moves per refresh} 620 -120 0 0 0.2 0.2 {}
T {at VDD/2, about 9k at ss, 0.9 ns with Cs} 140 100 0 0 0.2 0.2 {}
T {near vbias, 9k at ss. The pMOS opens last and is wide
enough that its holes cancel the nMOS electrons on Cs,
which had left the output common mode 4 to 7 mV high} 140 -160 0 0 0.2 0.2 {}
T {output swing, about 9k at ss} 760 100 0 0 0.2 0.2 {}
T {near vbias} 760 -160 0 0 0.2 0.2 {}
T {sense caps: 30 fF, 130 fF load with Cs, bottom plate on the output} 1120 -120 0 0 0.2 0.2 {}
T {start-up clamp: vcmfb to vbias in wake-up} 1280 20 0 0 0.2 0.2 {}
T {local bias: 4k and 50 fF, so Cs precharges within its two ticks at slow (10k left part of each} 1360 380 0 0 0.2 0.2 {}
T {wake-up refresh's error on Cs); 1 ns with both Cs} 1360 400 0 0 0.2 0.2 {}
N 220 -1300 220 -1230 {lab=vdd}
N 220 -1170 220 -1130 {lab=refresh_mid}
N 220 -1070 220 -1010 {lab=refresh_b}
N 220 -1040 340 -1040 {lab=refresh_b}
N 340 -1040 340 -1010 {lab=refresh_b}
N 220 -950 220 -900 {lab=vss}
N 340 -950 340 -900 {lab=vss}
N 180 -1100 180 -980 {lab=cm1}
N 220 -1200 250 -1200 {lab=vdd}
N 220 -1100 250 -1100 {lab=vdd}
N 220 -980 250 -980 {lab=vss}
N 340 -980 370 -980 {lab=vss}
N 340 -1040 460 -1040 {lab=refresh_b}
N 500 -1300 500 -1230 {lab=vdd}
N 500 -1170 500 -1130 {lab=refresh_gate_mid}
N 500 -1070 500 -1010 {lab=refresh}
N 500 -1040 620 -1040 {lab=refresh}
N 620 -1040 620 -1010 {lab=refresh}
N 500 -950 500 -900 {lab=vss}
N 620 -950 620 -900 {lab=vss}
N 460 -1100 460 -980 {lab=refresh_b}
N 500 -1200 530 -1200 {lab=vdd}
N 500 -1100 530 -1100 {lab=vdd}
N 500 -980 530 -980 {lab=vss}
N 620 -980 650 -980 {lab=vss}
N 620 -1040 740 -1040 {lab=refresh}
N 780 -1300 780 -1230 {lab=vdd}
N 780 -1170 780 -1010 {lab=refresh_late_b}
N 780 -950 780 -900 {lab=vss}
N 740 -1200 740 -980 {lab=refresh}
N 780 -1200 810 -1200 {lab=vdd}
N 780 -980 810 -980 {lab=vss}
N 780 -1090 880 -1090 {lab=refresh_late_b}
N 920 -1300 920 -1230 {lab=vdd}
N 920 -1170 920 -1010 {lab=refresh_late}
N 920 -950 920 -900 {lab=vss}
N 880 -1200 880 -980 {lab=refresh_late_b}
N 920 -1200 950 -1200 {lab=vdd}
N 920 -980 950 -980 {lab=vss}
N 920 -1090 1000 -1090 {lab=refresh_late}
N 100 -1300 1100 -1300 {lab=vdd}
N 100 -900 1100 -900 {lab=vss}
N 220 -800 220 -730 {lab=vdd}
N 220 -670 220 -510 {lab=cm2_b}
N 220 -450 220 -400 {lab=vss}
N 180 -700 180 -480 {lab=cm2}
N 220 -700 250 -700 {lab=vdd}
N 220 -480 250 -480 {lab=vss}
N 220 -590 320 -590 {lab=cm2_b}
N 360 -800 360 -730 {lab=vdd}
N 360 -670 360 -630 {lab=cm2_gate_mid}
N 360 -570 360 -510 {lab=cm2_early}
N 360 -540 480 -540 {lab=cm2_early}
N 480 -540 480 -510 {lab=cm2_early}
N 360 -450 360 -400 {lab=vss}
N 480 -450 480 -400 {lab=vss}
N 320 -600 320 -480 {lab=cm2_b}
N 360 -700 390 -700 {lab=vdd}
N 360 -600 390 -600 {lab=vdd}
N 360 -480 390 -480 {lab=vss}
N 480 -480 510 -480 {lab=vss}
N 480 -540 600 -540 {lab=cm2_early}
N 640 -800 640 -730 {lab=vdd}
N 640 -670 640 -510 {lab=cm2_late_b}
N 640 -450 640 -400 {lab=vss}
N 600 -700 600 -480 {lab=cm2_early}
N 640 -700 670 -700 {lab=vdd}
N 640 -480 670 -480 {lab=vss}
N 640 -590 740 -590 {lab=cm2_late_b}
N 780 -800 780 -730 {lab=vdd}
N 780 -670 780 -510 {lab=cm2_late}
N 780 -450 780 -400 {lab=vss}
N 740 -700 740 -480 {lab=cm2_late_b}
N 780 -700 810 -700 {lab=vdd}
N 780 -480 810 -480 {lab=vss}
N 780 -590 860 -590 {lab=cm2_late}
N 980 -800 980 -730 {lab=vdd}
N 980 -670 980 -510 {lab=cm_init_b}
N 980 -450 980 -400 {lab=vss}
N 940 -700 940 -480 {lab=cm_init}
N 980 -700 1010 -700 {lab=vdd}
N 980 -480 1010 -480 {lab=vss}
N 980 -590 1040 -590 {lab=cm_init_b}
N 100 -800 1100 -800 {lab=vdd}
N 100 -400 1100 -400 {lab=vss}
N 320 -250 420 -250 {lab=plus_vcmfb_side}
N 320 -190 420 -190 {lab=vbias_local}
N 320 -220 350 -220 {lab=vss}
N 420 -220 450 -220 {lab=vdd}
N 820 -250 920 -250 {lab=plus_vcmfb_side}
N 820 -190 920 -190 {lab=vcmfb}
N 820 -220 850 -220 {lab=vss}
N 920 -220 950 -220 {lab=vdd}
N 320 10 420 10 {lab=plus_output_side}
N 320 70 420 70 {lab=vcmo}
N 320 40 350 40 {lab=vss}
N 420 40 450 40 {lab=vdd}
N 820 10 920 10 {lab=plus_output_side}
N 820 70 920 70 {lab=outp}
N 820 40 850 40 {lab=vss}
N 920 40 950 40 {lab=vdd}
N 420 -280 820 -280 {lab=plus_vcmfb_side}
N 420 -280 420 -250 {lab=plus_vcmfb_side}
N 820 -280 820 -250 {lab=plus_vcmfb_side}
N 600 -280 600 -130 {lab=plus_vcmfb_side}
N 420 -20 820 -20 {lab=plus_output_side}
N 420 -20 420 10 {lab=plus_output_side}
N 820 -20 820 10 {lab=plus_output_side}
N 600 -70 600 -20 {lab=plus_output_side}
N 320 250 420 250 {lab=minus_vcmfb_side}
N 320 310 420 310 {lab=vbias_local}
N 320 280 350 280 {lab=vss}
N 420 280 450 280 {lab=vdd}
N 820 250 920 250 {lab=minus_vcmfb_side}
N 820 310 920 310 {lab=vcmfb}
N 820 280 850 280 {lab=vss}
N 920 280 950 280 {lab=vdd}
N 320 510 420 510 {lab=minus_output_side}
N 320 570 420 570 {lab=vcmo}
N 320 540 350 540 {lab=vss}
N 420 540 450 540 {lab=vdd}
N 820 510 920 510 {lab=minus_output_side}
N 820 570 920 570 {lab=outn}
N 820 540 850 540 {lab=vss}
N 920 540 950 540 {lab=vdd}
N 420 220 820 220 {lab=minus_vcmfb_side}
N 420 220 420 250 {lab=minus_vcmfb_side}
N 820 220 820 250 {lab=minus_vcmfb_side}
N 600 220 600 370 {lab=minus_vcmfb_side}
N 420 480 820 480 {lab=minus_output_side}
N 420 480 420 510 {lab=minus_output_side}
N 820 480 820 510 {lab=minus_output_side}
N 600 430 600 480 {lab=minus_output_side}
N 920 -190 1100 -190 {lab=vcmfb}
N 1100 -190 1100 -130 {lab=vcmfb}
N 1100 -190 1200 -190 {lab=vcmfb}
N 1200 -190 1200 310 {lab=vcmfb}
N 920 310 1200 310 {lab=vcmfb}
N 1100 370 1100 310 {lab=vcmfb}
N 1200 0 1260 0 {lab=vcmfb}
N 1100 -70 1100 -40 {lab=outp}
N 1100 430 1100 460 {lab=outn}
N 1320 70 1420 70 {lab=vcmfb}
N 1320 130 1420 130 {lab=vbias}
N 1320 100 1350 100 {lab=vss}
N 1420 100 1450 100 {lab=vdd}
N 1200 70 1320 70 {lab=vcmfb}
N 1420 130 1500 130 {lab=vbias}
N 1500 130 1560 130 {lab=vbias}
N 1500 130 1500 190 {lab=vbias}
N 1500 250 1500 280 {lab=vbias_local}
N 1500 280 1580 280 {lab=vbias_local}
C {devices/iopin.sym} 100 -1300 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 100 -400 0 1 {name=p2 lab=vss}
C {devices/iopin.sym} 1100 -40 0 0 {name=p3 lab=outp}
C {devices/iopin.sym} 1100 460 0 0 {name=p4 lab=outn}
C {devices/opin.sym} 1260 0 0 0 {name=p5 lab=vcmfb}
C {devices/ipin.sym} 370 70 0 0 {name=p6 lab=vcmo}
C {devices/ipin.sym} 1560 130 0 1 {name=p7 lab=vbias}
C {devices/ipin.sym} 180 -1040 0 0 {name=p8 lab=cm1}
C {devices/ipin.sym} 180 -540 0 0 {name=p9 lab=cm2}
C {devices/ipin.sym} 180 -1200 0 0 {name=p10 lab=cm_init}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -1200 0 0 {name=MNORp1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -1100 0 0 {name=MNORp2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -980 0 0 {name=MNORn1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -980 0 0 {name=MNORn2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -1200 0 0 {name=MG1p1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -1100 0 0 {name=MG1p2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -980 0 0 {name=MG1n1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -980 0 0 {name=MG1n2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -1200 0 0 {name=MI2p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -980 0 0 {name=MI2n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -1200 0 0 {name=MI3p l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -980 0 0 {name=MI3n l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.51p ad=0.51p ps=3.68u pd=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -700 0 0 {name=MI4p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -480 0 0 {name=MI4n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -700 0 0 {name=MG2p1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -600 0 0 {name=MG2p2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -480 0 0 {name=MG2n1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -480 0 0 {name=MG2n2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -700 0 0 {name=MI6p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -480 0 0 {name=MI6n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -700 0 0 {name=MI8p l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -480 0 0 {name=MI8n l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.51p ad=0.51p ps=3.68u pd=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -700 0 0 {name=MI7p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -480 0 0 {name=MI7n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -220 0 0 {name=MS2pn l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.51p ad=0.51p ps=3.68u pd=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -220 0 0 {name=MS2pp l=0.13u w=2.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.952p ad=0.952p ps=6.28u pd=6.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -220 0 0 {name=MS4pn l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.51p ad=0.51p ps=3.68u pd=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -220 0 0 {name=MS4pp l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.51p ad=0.51p ps=3.68u pd=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 40 0 0 {name=MS1pn l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 40 0 0 {name=MS1pp l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 40 0 0 {name=MS3pn l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 40 0 0 {name=MS3pp l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/cap_cmim.sym} 600 -100 0 0 {name=Csp model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 280 0 0 {name=MS2nn l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.51p ad=0.51p ps=3.68u pd=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 280 0 0 {name=MS2np l=0.13u w=2.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.952p ad=0.952p ps=6.28u pd=6.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 280 0 0 {name=MS4nn l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.51p ad=0.51p ps=3.68u pd=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 280 0 0 {name=MS4np l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.51p ad=0.51p ps=3.68u pd=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 540 0 0 {name=MS1nn l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 540 0 0 {name=MS1np l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 540 0 0 {name=MS3nn l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 540 0 0 {name=MS3np l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/cap_cmim.sym} 600 400 0 0 {name=Csn model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1100 -100 0 0 {name=Ccp model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1100 400 0 0 {name=Ccn model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 100 0 0 {name=MS5n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 100 0 0 {name=MS5p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/rppd.sym} 1500 220 0 0 {name=Rb w=0.5e-6 l=7.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1580 310 0 0 {name=Cb model=cap_cmim w=5.7u l=5.7u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 250 -1200 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 250 -1100 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 250 -980 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 370 -980 0 1 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 -1200 0 0 {name=l5 sig_type=std_logic lab=cm_init}
C {devices/lab_pin.sym} 300 -980 0 0 {name=l6 sig_type=std_logic lab=cm_init}
C {devices/lab_pin.sym} 220 -1150 0 1 {name=l7 sig_type=std_logic lab=refresh_mid}
C {devices/lab_pin.sym} 400 -1040 0 1 {name=l8 sig_type=std_logic lab=refresh_b}
C {devices/lab_pin.sym} 530 -1200 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 530 -1100 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 530 -980 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 650 -980 0 1 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 460 -1200 0 0 {name=l13 sig_type=std_logic lab=cm2_late}
C {devices/lab_pin.sym} 580 -980 0 0 {name=l14 sig_type=std_logic lab=cm2_late}
C {devices/lab_pin.sym} 500 -1150 0 1 {name=l15 sig_type=std_logic lab=refresh_gate_mid}
C {devices/lab_pin.sym} 680 -1040 0 1 {name=l16 sig_type=std_logic lab=refresh}
C {devices/lab_pin.sym} 810 -1200 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 810 -980 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 830 -1090 0 1 {name=l19 sig_type=std_logic lab=refresh_late_b}
C {devices/lab_pin.sym} 950 -1200 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 950 -980 0 1 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 -1090 0 1 {name=l22 sig_type=std_logic lab=refresh_late}
C {devices/lab_pin.sym} 100 -900 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 250 -700 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 250 -480 0 1 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 270 -590 0 1 {name=l26 sig_type=std_logic lab=cm2_b}
C {devices/lab_pin.sym} 390 -700 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 390 -600 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 390 -480 0 1 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 510 -480 0 1 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -700 0 0 {name=l31 sig_type=std_logic lab=refresh_late}
C {devices/lab_pin.sym} 440 -480 0 0 {name=l32 sig_type=std_logic lab=refresh_late}
C {devices/lab_pin.sym} 360 -650 0 1 {name=l33 sig_type=std_logic lab=cm2_gate_mid}
C {devices/lab_pin.sym} 540 -540 0 1 {name=l34 sig_type=std_logic lab=cm2_early}
C {devices/lab_pin.sym} 670 -700 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 670 -480 0 1 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 690 -590 0 1 {name=l37 sig_type=std_logic lab=cm2_late_b}
C {devices/lab_pin.sym} 810 -700 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 810 -480 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 -590 0 1 {name=l40 sig_type=std_logic lab=cm2_late}
C {devices/lab_pin.sym} 1010 -700 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1010 -480 0 1 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1040 -590 0 1 {name=l43 sig_type=std_logic lab=cm_init_b}
C {devices/lab_pin.sym} 940 -700 0 0 {name=l44 sig_type=std_logic lab=cm_init}
C {devices/lab_pin.sym} 100 -800 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 350 -220 0 1 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 450 -220 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -220 0 0 {name=l48 sig_type=std_logic lab=refresh}
C {devices/lab_pin.sym} 380 -220 0 0 {name=l49 sig_type=std_logic lab=refresh_late_b}
C {devices/lab_pin.sym} 370 -190 0 1 {name=l50 sig_type=std_logic lab=vbias_local}
C {devices/lab_pin.sym} 850 -220 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 950 -220 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 -220 0 0 {name=l53 sig_type=std_logic lab=cm2_early}
C {devices/lab_pin.sym} 880 -220 0 0 {name=l54 sig_type=std_logic lab=cm2_late_b}
C {devices/lab_pin.sym} 350 40 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 450 40 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 40 0 0 {name=l57 sig_type=std_logic lab=refresh_late}
C {devices/lab_pin.sym} 380 40 0 0 {name=l58 sig_type=std_logic lab=refresh_late_b}
C {devices/lab_pin.sym} 850 40 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 950 40 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 40 0 0 {name=l61 sig_type=std_logic lab=cm2_late}
C {devices/lab_pin.sym} 880 40 0 0 {name=l62 sig_type=std_logic lab=cm2_late_b}
C {devices/lab_pin.sym} 870 70 0 1 {name=l63 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 520 -280 0 1 {name=l64 sig_type=std_logic lab=plus_vcmfb_side}
C {devices/lab_pin.sym} 520 -20 0 1 {name=l65 sig_type=std_logic lab=plus_output_side}
C {devices/lab_pin.sym} 350 280 0 1 {name=l66 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 450 280 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 280 0 0 {name=l68 sig_type=std_logic lab=refresh}
C {devices/lab_pin.sym} 380 280 0 0 {name=l69 sig_type=std_logic lab=refresh_late_b}
C {devices/lab_pin.sym} 370 310 0 1 {name=l70 sig_type=std_logic lab=vbias_local}
C {devices/lab_pin.sym} 850 280 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 950 280 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 280 0 0 {name=l73 sig_type=std_logic lab=cm2_early}
C {devices/lab_pin.sym} 880 280 0 0 {name=l74 sig_type=std_logic lab=cm2_late_b}
C {devices/lab_pin.sym} 350 540 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 450 540 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 540 0 0 {name=l77 sig_type=std_logic lab=refresh_late}
C {devices/lab_pin.sym} 380 540 0 0 {name=l78 sig_type=std_logic lab=refresh_late_b}
C {devices/lab_pin.sym} 370 570 0 1 {name=l79 sig_type=std_logic lab=vcmo}
C {devices/lab_pin.sym} 850 540 0 1 {name=l80 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 950 540 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 540 0 0 {name=l82 sig_type=std_logic lab=cm2_late}
C {devices/lab_pin.sym} 880 540 0 0 {name=l83 sig_type=std_logic lab=cm2_late_b}
C {devices/lab_pin.sym} 870 570 0 1 {name=l84 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 520 220 0 1 {name=l85 sig_type=std_logic lab=minus_vcmfb_side}
C {devices/lab_pin.sym} 520 480 0 1 {name=l86 sig_type=std_logic lab=minus_output_side}
C {devices/lab_pin.sym} 1350 100 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1450 100 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 100 0 0 {name=l89 sig_type=std_logic lab=cm_init}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l90 sig_type=std_logic lab=cm_init_b}
C {devices/lab_pin.sym} 1580 340 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1540 280 0 1 {name=l92 sig_type=std_logic lab=vbias_local}
