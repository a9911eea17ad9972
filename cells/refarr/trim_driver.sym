v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -40 -40 40 40 {fill=false}
T {bottom} -30 -14 0 0 0.18 0.18 {}
T {driver} -30 4 0 0 0.18 0.18 {}
T {@name} -40 -56 0 0 0.15 0.15 {}
L 4 0 -60 0 -40 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VREFB dir=inout}
T {VREFB} 4 -60 0 0 0.15 0.15 {}
L 4 0 60 0 40 {}
B 5 -2.5 57.5 2.5 62.5 {name=VSSA dir=inout}
T {VSSA} 4 48 0 0 0.15 0.15 {}
L 4 -60 -20 -40 -20 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=SEL dir=in}
T {SEL} -58 -34 0 0 0.15 0.15 {}
L 4 -60 0 -40 0 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=DPB dir=in}
T {DPB} -58 -14 0 0 0.15 0.15 {}
L 4 -60 20 -40 20 {}
B 5 -62.5 17.5 -57.5 22.5 {name=DN dir=in}
T {DN} -58 6 0 0 0.15 0.15 {}
L 4 60 0 40 0 {}
B 5 57.5 -2.5 62.5 2.5 {name=BOT dir=out}
T {BOT} 44 -14 0 0 0.15 0.15 {}
