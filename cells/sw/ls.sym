v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -10 80 110 {}
T {@symname} -40 120 0 0 0.25 0.25 {}
T {@name} -40 -30 0 0 0.25 0.25 {}
L 4 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=VDDA dir=inout}
T {VDDA} -75 4 0 0 0.18 0.18 {}
L 4 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=VSSA dir=inout}
T {VSSA} -75 24 0 0 0.18 0.18 {}
L 4 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=VDDD dir=inout}
T {VDDD} -75 44 0 0 0.18 0.18 {}
L 4 -100 70 -80 70 {}
B 5 -102.5 67.5 -97.5 72.5 {name=VSSD dir=inout}
T {VSSD} -75 64 0 0 0.18 0.18 {}
L 4 -100 90 -80 90 {}
B 5 -102.5 87.5 -97.5 92.5 {name=IN dir=in}
T {IN} -75 84 0 0 0.18 0.18 {}
L 4 80 10 100 10 {}
B 5 97.5 7.5 102.5 12.5 {name=OUT dir=out}
T {OUT} 75 4 0 1 0.18 0.18 {}
L 4 80 30 100 30 {}
B 5 97.5 27.5 102.5 32.5 {name=OUTB dir=out}
T {OUTB} 75 24 0 1 0.18 0.18 {}
