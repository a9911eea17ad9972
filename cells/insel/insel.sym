v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -10 80 330 {}
T {@symname} -40 340 0 0 0.25 0.25 {}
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
B 5 -102.5 87.5 -97.5 92.5 {name=VREFB dir=inout}
T {VREFB} -75 84 0 0 0.18 0.18 {}
L 4 -100 110 -80 110 {}
B 5 -102.5 107.5 -97.5 112.5 {name=SNS dir=inout}
T {SNS} -75 104 0 0 0.18 0.18 {}
L 4 -100 130 -80 130 {}
B 5 -102.5 127.5 -97.5 132.5 {name=PAD1 dir=inout}
T {PAD1} -75 124 0 0 0.18 0.18 {}
L 4 -100 150 -80 150 {}
B 5 -102.5 147.5 -97.5 152.5 {name=PAD2 dir=inout}
T {PAD2} -75 144 0 0 0.18 0.18 {}
L 4 -100 170 -80 170 {}
B 5 -102.5 167.5 -97.5 172.5 {name=DRVB dir=inout}
T {DRVB} -75 164 0 0 0.18 0.18 {}
L 4 80 10 100 10 {}
B 5 97.5 7.5 102.5 12.5 {name=DRV1 dir=inout}
T {DRV1} 75 4 0 1 0.18 0.18 {}
L 4 80 30 100 30 {}
B 5 97.5 27.5 102.5 32.5 {name=DRV2 dir=inout}
T {DRV2} 75 24 0 1 0.18 0.18 {}
L 4 80 50 100 50 {}
B 5 97.5 47.5 102.5 52.5 {name=SEL dir=in}
T {SEL} 75 44 0 1 0.18 0.18 {}
L 4 80 70 100 70 {}
B 5 97.5 67.5 102.5 72.5 {name=HOLD dir=in}
T {HOLD} 75 64 0 1 0.18 0.18 {}
L 4 80 90 100 90 {}
B 5 97.5 87.5 102.5 92.5 {name=BOTR dir=in}
T {BOTR} 75 84 0 1 0.18 0.18 {}
L 4 80 110 100 110 {}
B 5 97.5 107.5 102.5 112.5 {name=DNR dir=out}
T {DNR} 75 104 0 1 0.18 0.18 {}
L 4 80 130 100 130 {}
B 5 97.5 127.5 102.5 132.5 {name=DPBR dir=out}
T {DPBR} 75 124 0 1 0.18 0.18 {}
