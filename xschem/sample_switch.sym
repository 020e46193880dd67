v {xschem version=3.4.8RC file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -20 -20 -20 {}
L 4 20 -20 40 -20 {}
L 4 -10 -40 -10 -30 {}
L 4 10 -40 10 -30 {}
L 4 -20 -30 20 -30 {}
L 4 -20 -10 20 -10 {}
L 4 -20 -30 -20 -10 {}
L 4 20 -30 20 -10 {}
B 5 -42.5 -22.5 -37.5 -17.5 {name=a dir=inout}
B 5 37.5 -22.5 42.5 -17.5 {name=b dir=inout}
B 5 -12.5 -42.5 -7.5 -37.5 {name=ph_s dir=in}
B 5 7.5 -42.5 12.5 -37.5 {name=ph_l dir=in}
B 5 -22.5 -2.5 -17.5 2.5 {name=vdd dir=inout}
B 5 17.5 -2.5 22.5 2.5 {name=vss dir=inout}
T {@name} 25 -45 0 0 0.2 0.2 {}
