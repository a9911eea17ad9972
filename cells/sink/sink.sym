v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -120 -20 120 -20 120 160 -120 160 -120 -20 {}
L 4 -140 0 -120 0 {}
T {VDDA} -115 -6 0 0 0.2 0.2 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=VDDA dir=inout}
L 4 -140 20 -120 20 {}
T {VSSA} -115 14 0 0 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=VSSA dir=inout}
L 4 -140 40 -120 40 {}
T {IREF} -115 34 0 0 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=IREF dir=in}
L 4 -140 60 -120 60 {}
T {OUT} -115 54 0 0 0.2 0.2 {}
B 5 -142.5 57.5 -137.5 62.5 {name=OUT dir=inout}
L 4 -140 80 -120 80 {}
T {IB_BUF} -115 74 0 0 0.2 0.2 {}
B 5 -142.5 77.5 -137.5 82.5 {name=IB_BUF dir=inout}
L 4 -140 100 -120 100 {}
T {IB_CMP} -115 94 0 0 0.2 0.2 {}
B 5 -142.5 97.5 -137.5 102.5 {name=IB_CMP dir=inout}
L 4 -140 120 -120 120 {}
T {GTRIM4} -115 114 0 0 0.2 0.2 {}
B 5 -142.5 117.5 -137.5 122.5 {name=GTRIM4 dir=in}
L 4 120 0 140 0 {}
T {GTRIM3} 115 -6 0 1 0.2 0.2 {}
B 5 137.5 -2.5 142.5 2.5 {name=GTRIM3 dir=in}
L 4 120 20 140 20 {}
T {GTRIM2} 115 14 0 1 0.2 0.2 {}
B 5 137.5 17.5 142.5 22.5 {name=GTRIM2 dir=in}
L 4 120 40 140 40 {}
T {GTRIM1} 115 34 0 1 0.2 0.2 {}
B 5 137.5 37.5 142.5 42.5 {name=GTRIM1 dir=in}
L 4 120 60 140 60 {}
T {GTRIM0} 115 54 0 1 0.2 0.2 {}
B 5 137.5 57.5 142.5 62.5 {name=GTRIM0 dir=in}
L 4 120 80 140 80 {}
T {PD} 115 74 0 1 0.2 0.2 {}
B 5 137.5 77.5 142.5 82.5 {name=PD dir=in}
L 4 120 100 140 100 {}
T {PDB} 115 94 0 1 0.2 0.2 {}
B 5 137.5 97.5 142.5 102.5 {name=PDB dir=in}
T {@symname} -40 -40 0 0 0.3 0.3 {}
T {@name} -40 -60 0 0 0.3 0.3 {}
