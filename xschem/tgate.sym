v {xschem version=3.4.8RC file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname wn=@wn wp=@wp l=@l"
template="name=x1 wn=4u wp=4u l=0.13u"
}
V {}
S {}
E {}
L 4 -40 -20 -20 -20 {}
L 4 20 -20 40 -20 {}
L 4 0 -40 0 -30 {}
L 4 -20 -30 20 -30 {}
L 4 -20 -10 20 -10 {}
L 4 -20 -30 -20 -10 {}
L 4 20 -30 20 -10 {}
B 5 -42.5 -22.5 -37.5 -17.5 {name=a dir=inout}
B 5 37.5 -22.5 42.5 -17.5 {name=b dir=inout}
B 5 -2.5 -42.5 2.5 -37.5 {name=ctl dir=in}
B 5 -22.5 -2.5 -17.5 2.5 {name=vdd dir=inout}
B 5 17.5 -2.5 22.5 2.5 {name=vss dir=inout}
T {@name} 25 -45 0 0 0.2 0.2 {}
