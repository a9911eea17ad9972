v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -10 80 230 {}
T {@symname} -40 240 0 0 0.25 0.25 {}
T {@name} -40 -30 0 0 0.25 0.25 {}
L 4 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=VDDA dir=inout}
T {VDDA} -75 4 0 0 0.18 0.18 {}
L 4 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=VSSA dir=inout}
T {VSSA} -75 24 0 0 0.18 0.18 {}
L 4 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=TOP dir=inout}
T {TOP} -75 44 0 0 0.18 0.18 {}
L 4 -100 70 -80 70 {}
B 5 -102.5 67.5 -97.5 72.5 {name=VREFB dir=inout}
T {VREFB} -75 64 0 0 0.18 0.18 {}
L 4 -100 90 -80 90 {}
B 5 -102.5 87.5 -97.5 92.5 {name=DN dir=in}
T {DN} -75 84 0 0 0.18 0.18 {}
L 4 -100 110 -80 110 {}
B 5 -102.5 107.5 -97.5 112.5 {name=DPB dir=in}
T {DPB} -75 104 0 0 0.18 0.18 {}
L 4 -100 130 -80 130 {}
B 5 -102.5 127.5 -97.5 132.5 {name=DNR dir=in}
T {DNR} -75 124 0 0 0.18 0.18 {}
L 4 -100 150 -80 150 {}
B 5 -102.5 147.5 -97.5 152.5 {name=DPBR dir=in}
T {DPBR} -75 144 0 0 0.18 0.18 {}
L 4 80 10 100 10 {}
B 5 97.5 7.5 102.5 12.5 {name=OTRIM9 dir=in}
T {OTRIM9} 75 4 0 1 0.18 0.18 {}
L 4 80 30 100 30 {}
B 5 97.5 27.5 102.5 32.5 {name=OTRIM8 dir=in}
T {OTRIM8} 75 24 0 1 0.18 0.18 {}
L 4 80 50 100 50 {}
B 5 97.5 47.5 102.5 52.5 {name=OTRIM7 dir=in}
T {OTRIM7} 75 44 0 1 0.18 0.18 {}
L 4 80 70 100 70 {}
B 5 97.5 67.5 102.5 72.5 {name=OTRIM6 dir=in}
T {OTRIM6} 75 64 0 1 0.18 0.18 {}
L 4 80 90 100 90 {}
B 5 97.5 87.5 102.5 92.5 {name=OTRIM5 dir=in}
T {OTRIM5} 75 84 0 1 0.18 0.18 {}
L 4 80 110 100 110 {}
B 5 97.5 107.5 102.5 112.5 {name=OTRIM4 dir=in}
T {OTRIM4} 75 104 0 1 0.18 0.18 {}
L 4 80 130 100 130 {}
B 5 97.5 127.5 102.5 132.5 {name=OTRIM3 dir=in}
T {OTRIM3} 75 124 0 1 0.18 0.18 {}
L 4 80 150 100 150 {}
B 5 97.5 147.5 102.5 152.5 {name=OTRIM2 dir=in}
T {OTRIM2} 75 144 0 1 0.18 0.18 {}
L 4 80 170 100 170 {}
B 5 97.5 167.5 102.5 172.5 {name=OTRIM1 dir=in}
T {OTRIM1} 75 164 0 1 0.18 0.18 {}
L 4 80 190 100 190 {}
B 5 97.5 187.5 102.5 192.5 {name=OTRIM0 dir=in}
T {OTRIM0} 75 184 0 1 0.18 0.18 {}
