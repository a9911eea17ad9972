v {xschem version=3.4.8RC file_version=1.3}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -100 80 100 {}
L 4 -100 -90 -80 -90 {}
T {VDDA} -75 -95 0 0 0.2 0.2 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=VDDA dir=inout}
L 4 -100 -60 -80 -60 {}
T {VSSA} -75 -65 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VSSA dir=inout}
L 4 -100 -30 -80 -30 {}
T {INP} -75 -35 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=INP dir=in}
L 4 -100 0 -80 0 {}
T {INN} -75 -5 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=INN dir=in}
L 4 80 0 100 0 {}
T {OUT} 75 -5 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=out}
L 4 -100 30 -80 30 {}
T {IBIAS} -75 25 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=IBIAS dir=inout}
L 4 -100 60 -80 60 {}
T {PD} -75 55 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=PD dir=in}
L 4 -100 90 -80 90 {}
T {PDB} -75 85 0 0 0.2 0.2 {}
B 5 -102.5 87.5 -97.5 92.5 {name=PDB dir=in}
T {@symname} 0 -115 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 105 0 0 0.2 0.2 {hcenter=true}
