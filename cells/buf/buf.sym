v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 0 {}
L 4 -60 60 60 0 {}
L 4 -60 -60 -60 60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDDA dir=inout sim_pinnumber=1}
T {VDDA} 4 -78 0 0 0.15 0.15 {}
L 4 0 -80 0 -30 {}
B 5 -2.5 77.5 2.5 82.5 {name=VSSA dir=inout sim_pinnumber=2}
T {VSSA} 4 82 0 0 0.15 0.15 {}
L 4 0 80 0 30 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VREF dir=in sim_pinnumber=3}
T {VREF} -76 -38 0 0 0.15 0.15 {}
L 4 -80 -40 -60 -40 {}
B 5 77.5 -2.5 82.5 2.5 {name=VREFB dir=out sim_pinnumber=4}
T {VREFB} 84 2 0 0 0.15 0.15 {}
L 4 80 0 60 0 {}
B 5 -82.5 37.5 -77.5 42.5 {name=FB dir=in sim_pinnumber=5}
T {FB} -76 42 0 0 0.15 0.15 {}
L 4 -80 40 -60 40 {}
B 5 -42.5 77.5 -37.5 82.5 {name=IBIAS dir=in sim_pinnumber=6}
T {IBIAS} -36 82 0 0 0.15 0.15 {}
L 4 -40 80 -40 60 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=PD dir=in sim_pinnumber=7}
T {PD} -76 2 0 0 0.15 0.15 {}
L 4 -80 0 -60 0 {}
B 5 37.5 77.5 42.5 82.5 {name=PDB dir=in sim_pinnumber=8}
T {PDB} 44 82 0 0 0.15 0.15 {}
L 4 40 80 40 60 {}
T {@name} -50 -80 0 0 0.2 0.2 {}
T {@symname} -50 -20 0 0 0.2 0.2 {}
