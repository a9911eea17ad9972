v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -10 80 270 {}
T {@symname} -40 280 0 0 0.25 0.25 {}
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
B 5 -102.5 127.5 -97.5 132.5 {name=DRVO dir=inout}
T {DRVO} -75 124 0 0 0.18 0.18 {}
L 4 -100 150 -80 150 {}
B 5 -102.5 147.5 -97.5 152.5 {name=SINKO dir=inout}
T {SINKO} -75 144 0 0 0.18 0.18 {}
L 4 -100 170 -80 170 {}
B 5 -102.5 167.5 -97.5 172.5 {name=PD dir=in}
T {PD} -75 164 0 0 0.18 0.18 {}
L 4 -100 190 -80 190 {}
B 5 -102.5 187.5 -97.5 192.5 {name=REF dir=in}
T {REF} -75 184 0 0 0.18 0.18 {}
L 4 -100 210 -80 210 {}
B 5 -102.5 207.5 -97.5 212.5 {name=DRV dir=in}
T {DRV} -75 204 0 0 0.18 0.18 {}
L 4 -100 230 -80 230 {}
B 5 -102.5 227.5 -97.5 232.5 {name=BOT dir=in}
T {BOT} -75 224 0 0 0.18 0.18 {}
L 4 -100 250 -80 250 {}
B 5 -102.5 247.5 -97.5 252.5 {name=SINK dir=in}
T {SINK} -75 244 0 0 0.18 0.18 {}
L 4 80 10 100 10 {}
B 5 97.5 7.5 102.5 12.5 {name=PDA dir=out}
T {PDA} 75 4 0 1 0.18 0.18 {}
L 4 80 30 100 30 {}
B 5 97.5 27.5 102.5 32.5 {name=PDAB dir=out}
T {PDAB} 75 24 0 1 0.18 0.18 {}
L 4 80 50 100 50 {}
B 5 97.5 47.5 102.5 52.5 {name=DN dir=out}
T {DN} 75 44 0 1 0.18 0.18 {}
L 4 80 70 100 70 {}
B 5 97.5 67.5 102.5 72.5 {name=DPB dir=out}
T {DPB} 75 64 0 1 0.18 0.18 {}
