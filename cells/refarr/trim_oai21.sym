v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -20 -20 20 20 {fill=false}
T {oai21} -14 -8 0 0 0.22 0.22 {}
T {@name} -20 -36 0 0 0.15 0.15 {}
T {@symname} -20 24 0 0 0.12 0.12 {}
A 4 25 0 5 0 360 {}
L 4 0 -40 0 -20 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDDA dir=inout}
T {VDDA} 3 -40 0 0 0.15 0.15 {}
L 4 0 40 0 20 {}
B 5 -2.5 37.5 2.5 42.5 {name=VSSA dir=inout}
T {VSSA} 3 28 0 0 0.15 0.15 {}
L 4 -40 -20 -20 -20 {}
B 5 -42.5 -22.5 -37.5 -17.5 {name=A1 dir=in}
T {A1} -38 -34 0 0 0.15 0.15 {}
L 4 -40 0 -20 0 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=A2 dir=in}
T {A2} -38 -14 0 0 0.15 0.15 {}
L 4 -40 20 -20 20 {}
B 5 -42.5 17.5 -37.5 22.5 {name=B dir=in}
T {B} -38 6 0 0 0.15 0.15 {}
L 4 40 0 30 0 {}
B 5 37.5 -2.5 42.5 2.5 {name=Y dir=out}
T {Y} 30 -14 0 0 0.15 0.15 {}
