v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wide gate enable: ph_s and ph_l} 20 -560 0 0 0.3 0.3 {}
T {wide gate} 400 -560 0 0 0.3 0.3 {}
T {narrow gate} 640 -560 0 0 0.3 0.3 {}
T {dummies on b} 880 -560 0 0 0.3 0.3 {}
T {opens when ph_l falls at the end
of hold tick 5, once it has taken
the adc capacitor off the previous
sample (Ron 1.2k at most at ss)} 400 -100 0 0 0.2 0.2 {}
T {opens last, at the end of tick 14.
Its pedestal slope goes as W L.
Ron 10k at most at ss, so 22.5 ns
leave over 4 time constants on 0.5 pF} 640 -100 0 0 0.2 0.2 {}
T {half of the narrow gate's widths,
each on one inverter after its
device, so each takes back the
half of the channel that lands on b} 880 -100 0 0 0.2 0.2 {}
T {nand, stack of two} 20 -330 0 0 0.2 0.2 {}
T {drives 20u gates} 220 -330 0 0 0.2 0.2 {}
C {devices/iopin.sym} 40 -700 0 0 {name=p1 lab=a}
C {devices/iopin.sym} 40 -680 0 0 {name=p2 lab=b}
C {devices/ipin.sym} 40 -660 0 0 {name=p3 lab=ph_s}
C {devices/ipin.sym} 40 -640 0 0 {name=p4 lab=ph_l}
C {devices/iopin.sym} 40 -620 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 40 -600 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -460 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -460 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -380 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 -380 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -460 0 0 {name=M9 l=0.13u w=6.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.683p ad=1.683p ps=10.92u pd=10.92u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -380 0 0 {name=M10 l=0.13u w=3.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.122p ad=1.122p ps=7.28u pd=7.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -460 0 0 {name=M1 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
as=4.25p ad=4.25p ps=26.7u pd=26.7u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -300 0 0 {name=M2 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
as=4.25p ad=4.25p ps=26.7u pd=26.7u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -460 0 0 {name=M3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -300 0 0 {name=M4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -240 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -160 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -240 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -160 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -460 0 0 {name=M15 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.51p ad=0.51p ps=3.68u pd=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -300 0 0 {name=M16 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.51p ad=0.51p ps=3.68u pd=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 80 -490 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 40 -460 0 0 {name=l2 lab=ph_s}
C {devices/lab_pin.sym} 80 -430 0 1 {name=l3 lab=wide_b}
C {devices/lab_pin.sym} 80 -460 0 1 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 160 -490 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 120 -460 0 0 {name=l6 lab=ph_l}
C {devices/lab_pin.sym} 160 -430 0 1 {name=l7 lab=wide_b}
C {devices/lab_pin.sym} 160 -460 0 1 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 80 -410 0 1 {name=l9 lab=wide_b}
C {devices/lab_pin.sym} 40 -380 0 0 {name=l10 lab=ph_s}
C {devices/lab_pin.sym} 80 -350 0 1 {name=l11 lab=stack}
C {devices/lab_pin.sym} 80 -380 0 1 {name=l12 lab=vss}
C {devices/lab_pin.sym} 160 -410 0 1 {name=l13 lab=stack}
C {devices/lab_pin.sym} 120 -380 0 0 {name=l14 lab=ph_l}
C {devices/lab_pin.sym} 160 -350 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 160 -380 0 1 {name=l16 lab=vss}
C {devices/lab_pin.sym} 280 -490 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 240 -460 0 0 {name=l18 lab=wide_b}
C {devices/lab_pin.sym} 280 -430 0 1 {name=l19 lab=wide}
C {devices/lab_pin.sym} 280 -460 0 1 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 280 -410 0 1 {name=l21 lab=wide}
C {devices/lab_pin.sym} 240 -380 0 0 {name=l22 lab=wide_b}
C {devices/lab_pin.sym} 280 -350 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 280 -380 0 1 {name=l24 lab=vss}
C {devices/lab_pin.sym} 460 -490 0 1 {name=l25 lab=a}
C {devices/lab_pin.sym} 420 -460 0 0 {name=l26 lab=wide}
C {devices/lab_pin.sym} 460 -430 0 1 {name=l27 lab=b}
C {devices/lab_pin.sym} 460 -460 0 1 {name=l28 lab=vss}
C {devices/lab_pin.sym} 460 -330 0 1 {name=l29 lab=b}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l30 lab=wide_b}
C {devices/lab_pin.sym} 460 -270 0 1 {name=l31 lab=a}
C {devices/lab_pin.sym} 460 -300 0 1 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 700 -490 0 1 {name=l33 lab=a}
C {devices/lab_pin.sym} 660 -460 0 0 {name=l34 lab=ph_s}
C {devices/lab_pin.sym} 700 -430 0 1 {name=l35 lab=b}
C {devices/lab_pin.sym} 700 -460 0 1 {name=l36 lab=vss}
C {devices/lab_pin.sym} 700 -330 0 1 {name=l37 lab=b}
C {devices/lab_pin.sym} 660 -300 0 0 {name=l38 lab=ph_s_b}
C {devices/lab_pin.sym} 700 -270 0 1 {name=l39 lab=a}
C {devices/lab_pin.sym} 700 -300 0 1 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 80 -270 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 40 -240 0 0 {name=l42 lab=ph_s}
C {devices/lab_pin.sym} 80 -210 0 1 {name=l43 lab=ph_s_b}
C {devices/lab_pin.sym} 80 -240 0 1 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 80 -190 0 1 {name=l45 lab=ph_s_b}
C {devices/lab_pin.sym} 40 -160 0 0 {name=l46 lab=ph_s}
C {devices/lab_pin.sym} 80 -130 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 80 -160 0 1 {name=l48 lab=vss}
C {devices/lab_pin.sym} 240 -270 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 200 -240 0 0 {name=l50 lab=ph_s_b}
C {devices/lab_pin.sym} 240 -210 0 1 {name=l51 lab=ph_s_bd}
C {devices/lab_pin.sym} 240 -240 0 1 {name=l52 lab=vdd}
C {devices/lab_pin.sym} 240 -190 0 1 {name=l53 lab=ph_s_bd}
C {devices/lab_pin.sym} 200 -160 0 0 {name=l54 lab=ph_s_b}
C {devices/lab_pin.sym} 240 -130 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 240 -160 0 1 {name=l56 lab=vss}
C {devices/lab_pin.sym} 940 -490 0 1 {name=l57 lab=b}
C {devices/lab_pin.sym} 900 -460 0 0 {name=l58 lab=ph_s_b}
C {devices/lab_pin.sym} 940 -430 0 1 {name=l59 lab=b}
C {devices/lab_pin.sym} 940 -460 0 1 {name=l60 lab=vss}
C {devices/lab_pin.sym} 940 -330 0 1 {name=l61 lab=b}
C {devices/lab_pin.sym} 900 -300 0 0 {name=l62 lab=ph_s_bd}
C {devices/lab_pin.sym} 940 -270 0 1 {name=l63 lab=b}
C {devices/lab_pin.sym} 940 -300 0 1 {name=l64 lab=vdd}
