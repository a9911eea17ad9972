v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -10 80 90 {}
T {@symname} -40 100 0 0 0.25 0.25 {}
T {@name} -40 -30 0 0 0.25 0.25 {}
L 4 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=VDDA dir=inout}
T {VDDA} -75 4 0 0 0.18 0.18 {}
L 4 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=VSSA dir=inout}
T {VSSA} -75 24 0 0 0.18 0.18 {}
L 4 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=IN dir=in}
T {IN} -75 44 0 0 0.18 0.18 {}
L 4 80 10 100 10 {}
B 5 97.5 7.5 102.5 12.5 {name=A dir=out}
T {A} 75 4 0 1 0.18 0.18 {}
L 4 80 30 100 30 {}
B 5 97.5 27.5 102.5 32.5 {name=AB dir=out}
T {AB} 75 24 0 1 0.18 0.18 {}
L 4 80 50 100 50 {}
B 5 97.5 47.5 102.5 52.5 {name=B dir=out}
T {B} 75 44 0 1 0.18 0.18 {}
L 4 80 70 100 70 {}
B 5 97.5 67.5 102.5 72.5 {name=BB dir=out}
T {BB} 75 64 0 1 0.18 0.18 {}
