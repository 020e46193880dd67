v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {* shared diffusion: fingers + 1 strips split evenly between source and drain
.param fingers_n=\{max(1,ceil(wn/5u))\}
.param fingers_p=\{max(1,ceil(wp/5u))\}
.param wdrive_p=\{max(wp/3,0.3u)\}
.param wdrive_n=\{max(wp/6,0.15u)\}}
E {}
T {switch pair} 300 -340 0 0 0.3 0.3 {}
T {wn, wp set per use, Ron at ss:
4u/4u near vcmi, 0.8k
20u/20u at outputs, 1.4k
30u/30u sampling, 0.9k
equal widths cancel
injection near VDD/2} 400 -270 0 0 0.2 0.2 {}
T {fingers of 5u at most} 400 -140 0 0 0.2 0.2 {}
T {control inverter} 20 -340 0 0 0.3 0.3 {}
T {wp/3 and wp/6 hold the
pMOS gate edge near 100 ps
at every switch size} 20 -90 0 0 0.2 0.2 {}
C {devices/iopin.sym} 40 -460 0 0 {name=p1 lab=a}
C {devices/iopin.sym} 40 -440 0 0 {name=p2 lab=b}
C {devices/ipin.sym} 40 -420 0 0 {name=p3 lab=ctl}
C {devices/iopin.sym} 40 -400 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 40 -380 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -260 0 0 {name=M1 l=\{l\} w=\{wn\} ng=\{fingers_n\} m=1 model=sg13_lv_nmos spiceprefix=X
as="\{(fingers_n+1)/2*wn/fingers_n*0.34u\}" ad="\{(fingers_n+1)/2*wn/fingers_n*0.34u\}" ps="\{(fingers_n+1)*(wn/fingers_n+0.34u)\}" pd="\{(fingers_n+1)*(wn/fingers_n+0.34u)\}"
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 360 -290 0 1 {name=l1 lab=a}
C {devices/lab_pin.sym} 320 -260 0 0 {name=l2 lab=ctl}
C {devices/lab_pin.sym} 360 -230 0 1 {name=l3 lab=b}
C {devices/lab_pin.sym} 360 -260 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -160 0 0 {name=M2 l=\{l\} w=\{wp\} ng=\{fingers_p\} m=1 model=sg13_lv_pmos spiceprefix=X
as="\{(fingers_p+1)/2*wp/fingers_p*0.34u\}" ad="\{(fingers_p+1)/2*wp/fingers_p*0.34u\}" ps="\{(fingers_p+1)*(wp/fingers_p+0.34u)\}" pd="\{(fingers_p+1)*(wp/fingers_p+0.34u)\}"
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 360 -190 0 1 {name=l5 lab=a}
C {devices/lab_pin.sym} 320 -160 0 0 {name=l6 lab=ctlb}
C {devices/lab_pin.sym} 360 -130 0 1 {name=l7 lab=b}
C {devices/lab_pin.sym} 360 -160 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -240 0 0 {name=M3 l=0.13u w=\{wdrive_p\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as="\{wdrive_p*0.34u\}" ad="\{wdrive_p*0.34u\}" ps="\{2*(wdrive_p+0.34u)\}" pd="\{2*(wdrive_p+0.34u)\}"
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 120 -270 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 80 -240 0 0 {name=l10 lab=ctl}
C {devices/lab_pin.sym} 120 -210 0 1 {name=l11 lab=ctlb}
C {devices/lab_pin.sym} 120 -240 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -150 0 0 {name=M4 l=0.13u w=\{wdrive_n\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as="\{wdrive_n*0.34u\}" ad="\{wdrive_n*0.34u\}" ps="\{2*(wdrive_n+0.34u)\}" pd="\{2*(wdrive_n+0.34u)\}"
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 120 -180 0 1 {name=l13 lab=ctlb}
C {devices/lab_pin.sym} 80 -150 0 0 {name=l14 lab=ctl}
C {devices/lab_pin.sym} 120 -120 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 120 -150 0 1 {name=l16 lab=vss}
