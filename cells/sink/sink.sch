v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {unit nmos 1.2/10 in the diode, base, bias legs and ladder; four in series make one cell (1/6 uA)} -200 -1300 0 0 0.3 0.3 {}
T {ladder: R one cell, 2R two cells in series; leg k sinks 2^k/32 of a cell} -200 -1260 0 0 0.3 0.3 {}
T {level shift for the sum cascode} 175 -580 0 0 0.2 0.2 {}
T {opens iref in power-down} 175 -480 0 0 0.2 0.2 {}
T {gate pull-down} -180 -110 0 0 0.2 0.2 {}
T {diode, 6 cells, 1 uA} 175 -360 0 0 0.2 0.2 {}
T {bias legs, 6 cells each} 300 -430 0 0 0.2 0.2 {}
T {base, 8 cells} 540 -300 0 0 0.2 0.2 {}
T {2R, 16/32 cell} 775 -60 0 0 0.2 0.2 {}
T {2R, 1/32 cell} 1575 -460 0 0 0.2 0.2 {}
T {R, one cell} 1475 -360 0 0 0.2 0.2 {}
T {2R terminator, 1/32 cell} 1775 -460 0 0 0.2 0.2 {}
T {legs to the sum, or to the dump when off} 620 -700 0 0 0.2 0.2 {}
T {sum cascode, 11/8 of mlvl} 1965 -800 0 0 0.2 0.2 {}
T {sum diode, 9 units 4/20} 1955 -1040 0 0 0.2 0.2 {}
T {1 unit, 158 nA to n1} 2155 -1040 0 0 0.2 0.2 {}
T {unit at 4x length, 40 nA} 2355 -1040 0 0 0.2 0.2 {}
T {cascode, holds p2 vsd} 2165 -900 0 0 0.2 0.2 {}
T {7x output cascode} 2150 -720 0 0 0.2 0.2 {}
T {7 units 0.25/150 diode} 1880 -520 0 0 0.2 0.2 {}
T {cascode bias, weak inversion} 2355 -550 0 0 0.2 0.2 {}
T {0.25/150, gm/id 7} 2555 -550 0 0 0.2 0.2 {}
T {output cascode} 2565 -680 0 0 0.2 0.2 {}
T {gate pull-downs} 2400 -250 0 0 0.2 0.2 {}
C {iopin.sym} -200 -1200 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -200 0 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -200 -950 0 0 {name=p3 lab=IREF}
C {ipin.sym} -200 200 0 0 {name=p4 lab=GTRIM4}
C {ipin.sym} -200 240 0 0 {name=p5 lab=GTRIM3}
C {ipin.sym} -200 280 0 0 {name=p6 lab=GTRIM2}
C {ipin.sym} -200 320 0 0 {name=p7 lab=GTRIM1}
C {ipin.sym} -200 360 0 0 {name=p8 lab=GTRIM0}
C {ipin.sym} -200 400 0 0 {name=p9 lab=PD}
C {ipin.sym} -200 440 0 0 {name=p10 lab=PDB}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -570 0 0 {name=MLVL
l=1.0u
w=4.0u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 -570 0 1 {name=l11 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -470 0 0 {name=MSWREF
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 -470 0 1 {name=l12 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 80 -470 0 0 {name=l13 sig_type=std_logic lab=PDB}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 -50 0 0 {name=MPDREF
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -40 -50 0 1 {name=l14 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} -80 -50 0 0 {name=l15 sig_type=std_logic lab=PD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -350 0 0 {name=MD3[5:0]
l=10u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 -350 0 1 {name=l17 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -250 0 0 {name=MD2[5:0]
l=10u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 -250 0 1 {name=l18 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -150 0 0 {name=MD1[5:0]
l=10u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 -150 0 1 {name=l19 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -50 0 0 {name=MD0[5:0]
l=10u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 -50 0 1 {name=l20 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -470 0 0 {name=MSWBUF
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 -470 0 1 {name=l21 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 280 -470 0 0 {name=l22 sig_type=std_logic lab=PDB}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -350 0 0 {name=MIBUF3[5:0]
l=10u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 -350 0 1 {name=l23 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -250 0 0 {name=MIBUF2[5:0]
l=10u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 -250 0 1 {name=l24 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -150 0 0 {name=MIBUF1[5:0]
l=10u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 -150 0 1 {name=l25 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -50 0 0 {name=MIBUF0[5:0]
l=10u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 -50 0 1 {name=l26 sig_type=std_logic lab=VSSA}
C {iopin.sym} 320 -560 0 0 {name=p27 lab=IB_BUF}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -470 0 0 {name=MSWCMP
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -470 0 1 {name=l28 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 380 -470 0 0 {name=l29 sig_type=std_logic lab=PDB}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -350 0 0 {name=MICMP3[5:0]
l=10u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -350 0 1 {name=l30 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -250 0 0 {name=MICMP2[5:0]
l=10u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -250 0 1 {name=l31 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -150 0 0 {name=MICMP1[5:0]
l=10u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -150 0 1 {name=l32 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -50 0 0 {name=MICMP0[5:0]
l=10u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -50 0 1 {name=l33 sig_type=std_logic lab=VSSA}
C {iopin.sym} 420 -560 0 0 {name=p34 lab=IB_CMP}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -650 0 0 {name=MSWB
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 -650 0 1 {name=l35 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 480 -650 0 0 {name=l36 sig_type=std_logic lab=PDB}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -350 0 0 {name=MBASE3[7:0]
l=10u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 -350 0 1 {name=l37 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -250 0 0 {name=MBASE2[7:0]
l=10u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 -250 0 1 {name=l38 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -150 0 0 {name=MBASE1[7:0]
l=10u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 -150 0 1 {name=l39 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -50 0 0 {name=MBASE0[7:0]
l=10u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 -50 0 1 {name=l40 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -50 0 0 {name=MLEG4[7:0]
l=10u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 -50 0 1 {name=l41 sig_type=std_logic lab=VSSA}
C {lab_wire.sym} 720 -90 0 1 {name=l42 sig_type=std_logic lab=o4,l4s[6:0]}
C {lab_wire.sym} 720 -10 0 1 {name=l43 sig_type=std_logic lab=l4s[6:0],VSSA}
C {lab_pin.sym} 730 -100 0 0 {name=t43a sig_type=std_logic lab=o4}
C {lab_pin.sym} 730 0 0 0 {name=t43b sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 710 -650 0 0 {name=MSW4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 730 -650 0 1 {name=l44 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 690 -650 0 0 {name=l45 sig_type=std_logic lab=GTRIM4}
C {sg13g2_pr/sg13_lv_pmos.sym} 790 -570 0 0 {name=MDU4
l=1.0u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 810 -570 0 1 {name=l46 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 770 -570 0 0 {name=l47 sig_type=std_logic lab=GTRIM4}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -150 0 0 {name=MLEG3[7:0]
l=10u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 -150 0 1 {name=l48 sig_type=std_logic lab=VSSA}
C {lab_wire.sym} 920 -190 0 1 {name=l49 sig_type=std_logic lab=o3,l3s[6:0]}
C {lab_wire.sym} 920 -110 0 1 {name=l50 sig_type=std_logic lab=l3s[6:0],a3}
C {lab_pin.sym} 930 -200 0 0 {name=t50a sig_type=std_logic lab=o3}
C {lab_pin.sym} 930 -100 0 0 {name=t50b sig_type=std_logic lab=a3}
C {sg13g2_pr/sg13_lv_nmos.sym} 910 -650 0 0 {name=MSW3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 930 -650 0 1 {name=l51 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 890 -650 0 0 {name=l52 sig_type=std_logic lab=GTRIM3}
C {sg13g2_pr/sg13_lv_pmos.sym} 990 -570 0 0 {name=MDU3
l=1.0u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1010 -570 0 1 {name=l53 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 970 -570 0 0 {name=l54 sig_type=std_logic lab=GTRIM3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -250 0 0 {name=MLEG2[7:0]
l=10u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 -250 0 1 {name=l55 sig_type=std_logic lab=VSSA}
C {lab_wire.sym} 1120 -290 0 1 {name=l56 sig_type=std_logic lab=o2,l2s[6:0]}
C {lab_wire.sym} 1120 -210 0 1 {name=l57 sig_type=std_logic lab=l2s[6:0],a2}
C {lab_pin.sym} 1130 -300 0 0 {name=t57a sig_type=std_logic lab=o2}
C {lab_pin.sym} 1130 -200 0 0 {name=t57b sig_type=std_logic lab=a2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1110 -650 0 0 {name=MSW2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1130 -650 0 1 {name=l58 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1090 -650 0 0 {name=l59 sig_type=std_logic lab=GTRIM2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1190 -570 0 0 {name=MDU2
l=1.0u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1210 -570 0 1 {name=l60 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1170 -570 0 0 {name=l61 sig_type=std_logic lab=GTRIM2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -350 0 0 {name=MLEG1[7:0]
l=10u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 -350 0 1 {name=l62 sig_type=std_logic lab=VSSA}
C {lab_wire.sym} 1320 -390 0 1 {name=l63 sig_type=std_logic lab=o1,l1s[6:0]}
C {lab_wire.sym} 1320 -310 0 1 {name=l64 sig_type=std_logic lab=l1s[6:0],a1}
C {lab_pin.sym} 1330 -400 0 0 {name=t64a sig_type=std_logic lab=o1}
C {lab_pin.sym} 1330 -300 0 0 {name=t64b sig_type=std_logic lab=a1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1310 -650 0 0 {name=MSW1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1330 -650 0 1 {name=l65 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1290 -650 0 0 {name=l66 sig_type=std_logic lab=GTRIM1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1390 -570 0 0 {name=MDU1
l=1.0u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1410 -570 0 1 {name=l67 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1370 -570 0 0 {name=l68 sig_type=std_logic lab=GTRIM1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -450 0 0 {name=MLEG0[7:0]
l=10u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 -450 0 1 {name=l69 sig_type=std_logic lab=VSSA}
C {lab_wire.sym} 1520 -490 0 1 {name=l70 sig_type=std_logic lab=o0,l0s[6:0]}
C {lab_wire.sym} 1520 -410 0 1 {name=l71 sig_type=std_logic lab=l0s[6:0],a0}
C {lab_pin.sym} 1530 -500 0 0 {name=t71a sig_type=std_logic lab=o0}
C {lab_pin.sym} 1530 -400 0 0 {name=t71b sig_type=std_logic lab=a0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1510 -650 0 0 {name=MSW0
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1530 -650 0 1 {name=l72 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1490 -650 0 0 {name=l73 sig_type=std_logic lab=GTRIM0}
C {sg13g2_pr/sg13_lv_pmos.sym} 1590 -570 0 0 {name=MDU0
l=1.0u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1610 -570 0 1 {name=l74 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1570 -570 0 0 {name=l75 sig_type=std_logic lab=GTRIM0}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -50 0 0 {name=MR3[3:0]
l=10u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -50 0 1 {name=l76 sig_type=std_logic lab=VSSA}
C {lab_wire.sym} 820 -90 0 1 {name=l77 sig_type=std_logic lab=a3,r3s[2:0]}
C {lab_wire.sym} 820 -10 0 1 {name=l78 sig_type=std_logic lab=r3s[2:0],VSSA}
C {lab_pin.sym} 830 -100 0 0 {name=t78a sig_type=std_logic lab=a3}
C {lab_pin.sym} 830 0 0 0 {name=t78b sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -150 0 0 {name=MR2[3:0]
l=10u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -150 0 1 {name=l79 sig_type=std_logic lab=VSSA}
C {lab_wire.sym} 1020 -190 0 1 {name=l80 sig_type=std_logic lab=a2,r2s[2:0]}
C {lab_wire.sym} 1020 -110 0 1 {name=l81 sig_type=std_logic lab=r2s[2:0],a3}
C {lab_pin.sym} 1030 -200 0 0 {name=t81a sig_type=std_logic lab=a2}
C {lab_pin.sym} 1030 -100 0 0 {name=t81b sig_type=std_logic lab=a3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -250 0 0 {name=MR1[3:0]
l=10u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -250 0 1 {name=l82 sig_type=std_logic lab=VSSA}
C {lab_wire.sym} 1220 -290 0 1 {name=l83 sig_type=std_logic lab=a1,r1s[2:0]}
C {lab_wire.sym} 1220 -210 0 1 {name=l84 sig_type=std_logic lab=r1s[2:0],a2}
C {lab_pin.sym} 1230 -300 0 0 {name=t84a sig_type=std_logic lab=a1}
C {lab_pin.sym} 1230 -200 0 0 {name=t84b sig_type=std_logic lab=a2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -350 0 0 {name=MR0[3:0]
l=10u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -350 0 1 {name=l85 sig_type=std_logic lab=VSSA}
C {lab_wire.sym} 1420 -390 0 1 {name=l86 sig_type=std_logic lab=a0,r0s[2:0]}
C {lab_wire.sym} 1420 -310 0 1 {name=l87 sig_type=std_logic lab=r0s[2:0],a1}
C {lab_pin.sym} 1430 -400 0 0 {name=t87a sig_type=std_logic lab=a0}
C {lab_pin.sym} 1430 -300 0 0 {name=t87b sig_type=std_logic lab=a1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -450 0 0 {name=MTERM[7:0]
l=10u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1720 -450 0 1 {name=l88 sig_type=std_logic lab=VSSA}
C {lab_wire.sym} 1720 -490 0 1 {name=l89 sig_type=std_logic lab=ot,tms[6:0]}
C {lab_wire.sym} 1720 -410 0 1 {name=l90 sig_type=std_logic lab=tms[6:0],a0}
C {lab_pin.sym} 1730 -500 0 0 {name=t90a sig_type=std_logic lab=ot}
C {lab_pin.sym} 1730 -400 0 0 {name=t90b sig_type=std_logic lab=a0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1710 -650 0 0 {name=MSWT
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1730 -650 0 1 {name=l91 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1690 -650 0 0 {name=l92 sig_type=std_logic lab=PDB}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 -1150 0 0 {name=MSPD
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1800 -1150 0 1 {name=l96 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1760 -1150 0 0 {name=l97 sig_type=std_logic lab=PD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1890 -790 0 0 {name=MCS
l=1.0u
w=5.5u
ng=11
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1910 -790 0 1 {name=l98 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1890 -1150 0 0 {name=MSP1
l=0.5u
w=4.5u
ng=9
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1910 -1150 0 1 {name=l99 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1870 -1150 0 0 {name=l100 sig_type=std_logic lab=PD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 -1030 0 0 {name=MP1[1:0]
l=10u
w=36.0u
ng=9
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1900 -1030 0 1 {name=l101 sig_type=std_logic lab=VDDA}
C {lab_wire.sym} 1900 -1070 0 1 {name=l102 sig_type=std_logic lab=p1s,p1m}
C {lab_wire.sym} 1900 -990 0 1 {name=l103 sig_type=std_logic lab=p1m,psum}
C {lab_pin.sym} 1910 -1080 0 0 {name=t103a sig_type=std_logic lab=p1s}
C {lab_pin.sym} 1910 -980 0 0 {name=t103b sig_type=std_logic lab=psum}
C {sg13g2_pr/sg13_lv_pmos.sym} 2090 -1150 0 0 {name=MSP2
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2110 -1150 0 1 {name=l104 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2070 -1150 0 0 {name=l105 sig_type=std_logic lab=PD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 -1030 0 0 {name=MP2[1:0]
l=10u
w=4.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2100 -1030 0 1 {name=l106 sig_type=std_logic lab=VDDA}
C {lab_wire.sym} 2100 -1070 0 1 {name=l107 sig_type=std_logic lab=p2s,p2m}
C {lab_wire.sym} 2100 -990 0 1 {name=l108 sig_type=std_logic lab=p2m,p2d}
C {lab_pin.sym} 2110 -1080 0 0 {name=t108a sig_type=std_logic lab=p2s}
C {lab_pin.sym} 2110 -980 0 0 {name=t108b sig_type=std_logic lab=p2d}
C {sg13g2_pr/sg13_lv_pmos.sym} 2290 -1150 0 0 {name=MSPB
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2310 -1150 0 1 {name=l109 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2270 -1150 0 0 {name=l110 sig_type=std_logic lab=PD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 -1030 0 0 {name=MPB[7:0]
l=10u
w=4.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2300 -1030 0 1 {name=l111 sig_type=std_logic lab=VDDA}
C {lab_wire.sym} 2300 -1070 0 1 {name=l112 sig_type=std_logic lab=pbs,pbm[6:0]}
C {lab_wire.sym} 2300 -990 0 1 {name=l113 sig_type=std_logic lab=pbm[6:0],vcas}
C {lab_pin.sym} 2310 -1080 0 0 {name=t113a sig_type=std_logic lab=pbs}
C {lab_pin.sym} 2310 -980 0 0 {name=t113b sig_type=std_logic lab=vcas}
C {sg13g2_pr/sg13_lv_pmos.sym} 2090 -890 0 0 {name=MPC2
l=1.0u
w=8.0u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2110 -890 0 1 {name=l114 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2130 -670 0 1 {name=MC1
l=2.0u
w=7.0u
ng=7
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2110 -670 0 0 {name=l115 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 -540 0 0 {name=MN1[14:0]
l=10u
w=1.75u
ng=7
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2100 -540 0 1 {name=l116 sig_type=std_logic lab=VSSA}
C {lab_wire.sym} 2100 -580 0 1 {name=l117 sig_type=std_logic lab=n1d,n1s[13:0]}
C {lab_wire.sym} 2100 -500 0 1 {name=l118 sig_type=std_logic lab=n1s[13:0],VSSA}
C {lab_pin.sym} 2110 -590 0 0 {name=t118a sig_type=std_logic lab=n1d}
C {lab_pin.sym} 2110 -490 0 0 {name=t118b sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 -540 0 0 {name=MB[14:0]
l=10u
w=0.25u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2300 -540 0 1 {name=l119 sig_type=std_logic lab=VSSA}
C {lab_wire.sym} 2300 -580 0 1 {name=l120 sig_type=std_logic lab=vcas,mbs[13:0]}
C {lab_wire.sym} 2300 -500 0 1 {name=l121 sig_type=std_logic lab=mbs[13:0],VSSA}
C {lab_pin.sym} 2310 -590 0 0 {name=t121a sig_type=std_logic lab=vcas}
C {lab_pin.sym} 2310 -490 0 0 {name=t121b sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 -540 0 0 {name=MOUT[14:0]
l=10u
w=0.25u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2500 -540 0 1 {name=l122 sig_type=std_logic lab=VSSA}
C {lab_wire.sym} 2500 -580 0 1 {name=l123 sig_type=std_logic lab=outs,mos[13:0]}
C {lab_wire.sym} 2500 -500 0 1 {name=l124 sig_type=std_logic lab=mos[13:0],VSSA}
C {lab_pin.sym} 2510 -590 0 0 {name=t124a sig_type=std_logic lab=outs}
C {lab_pin.sym} 2510 -490 0 0 {name=t124b sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2490 -670 0 0 {name=MC
l=2.0u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2510 -670 0 1 {name=l125 sig_type=std_logic lab=VSSA}
C {iopin.sym} 2660 -760 0 0 {name=p126 lab=OUT}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 -300 0 0 {name=MPDNI
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2000 -300 0 1 {name=l129 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1960 -300 0 0 {name=l130 sig_type=std_logic lab=PD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 -300 0 0 {name=MPDCAS
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2380 -300 0 1 {name=l131 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2340 -300 0 0 {name=l132 sig_type=std_logic lab=PD}
C {lab_wire.sym} 120 -520 0 1 {name=l133 sig_type=std_logic lab=nsw}
C {lab_wire.sym} 1000 80 0 1 {name=l134 sig_type=std_logic lab=nref}
C {lab_wire.sym} 1500 -720 0 1 {name=l135 sig_type=std_logic lab=lsum}
C {lab_wire.sym} 1300 -800 0 1 {name=l136 sig_type=std_logic lab=dump}
C {lab_wire.sym} 2150 -940 0 1 {name=l137 sig_type=std_logic lab=psum}
C {lab_wire.sym} 2040 -700 0 1 {name=l138 sig_type=std_logic lab=ni}
C {lab_wire.sym} 2200 -670 0 1 {name=l139 sig_type=std_logic lab=vcas}
C {lab_wire.sym} 2110 -950 0 1 {name=l140 sig_type=std_logic lab=p2d}
C {lab_wire.sym} 520 -500 0 1 {name=l141 sig_type=std_logic lab=lbase}
C {lab_wire.sym} 320 -420 0 1 {name=l142 sig_type=std_logic lab=ibuf}
C {lab_wire.sym} 420 -420 0 1 {name=l143 sig_type=std_logic lab=icmp}
N -200 -1200 1800 -1200 {}
N 1800 -1200 1910 -1200 {}
N 1910 -1200 2110 -1200 {}
N 2110 -1200 2310 -1200 {}
N 2310 -1200 2700 -1200 {}
N -200 0 -40 0 {}
N -40 0 120 0 {}
N 120 0 320 0 {}
N 320 0 420 0 {}
N 420 0 520 0 {}
N 520 0 730 0 {}
N 730 0 830 0 {}
N 830 0 2000 0 {}
N 2000 0 2110 0 {}
N 2110 0 2310 0 {}
N 2310 0 2380 0 {}
N 2380 0 2510 0 {}
N 2510 0 2700 0 {}
N -200 -950 -120 -950 {}
N -120 -950 60 -950 {}
N 60 -950 120 -950 {}
N 120 -950 1820 -950 {}
N 1820 -950 1820 -790 {}
N 1820 -790 1870 -790 {}
N 120 -600 120 -950 {}
N 80 -570 60 -570 {}
N 60 -570 60 -950 {}
N 120 -540 120 -520 {}
N 120 -520 120 -500 {}
N 120 -440 120 -410 {}
N 120 -410 120 -380 {}
N 120 -410 60 -410 {}
N 60 -410 60 -350 {}
N 60 -350 60 -250 {}
N 60 -250 60 -150 {}
N 60 -150 60 -50 {}
N 60 -50 60 80 {}
N 60 80 260 80 {}
N 260 80 360 80 {}
N 360 80 460 80 {}
N 460 80 660 80 {}
N 660 80 760 80 {}
N 760 80 860 80 {}
N 860 80 960 80 {}
N 960 80 1000 80 {}
N 1000 80 1060 80 {}
N 1060 80 1160 80 {}
N 1160 80 1260 80 {}
N 1260 80 1360 80 {}
N 1360 80 1460 80 {}
N 1460 80 1660 80 {}
N 1660 80 1780 80 {}
N -40 -80 -40 -410 {}
N -40 -410 60 -410 {}
N -40 -20 -40 0 {}
N 80 -350 60 -350 {}
N 120 -380 120 -380 {}
N 120 -320 120 -280 {}
N 80 -250 60 -250 {}
N 120 -220 120 -180 {}
N 80 -150 60 -150 {}
N 120 -120 120 -80 {}
N 80 -50 60 -50 {}
N 120 -20 120 0 {}
N 60 -350 60 -250 {}
N 60 -250 60 -150 {}
N 60 -150 60 -50 {}
N 60 -50 60 80 {}
N 280 -350 260 -350 {}
N 320 -440 320 -420 {}
N 320 -420 320 -380 {}
N 320 -320 320 -280 {}
N 280 -250 260 -250 {}
N 320 -220 320 -180 {}
N 280 -150 260 -150 {}
N 320 -120 320 -80 {}
N 280 -50 260 -50 {}
N 320 -20 320 0 {}
N 260 -350 260 -250 {}
N 260 -250 260 -150 {}
N 260 -150 260 -50 {}
N 260 -50 260 80 {}
N 320 -500 320 -560 {}
N 380 -350 360 -350 {}
N 420 -440 420 -420 {}
N 420 -420 420 -380 {}
N 420 -320 420 -280 {}
N 380 -250 360 -250 {}
N 420 -220 420 -180 {}
N 380 -150 360 -150 {}
N 420 -120 420 -80 {}
N 380 -50 360 -50 {}
N 420 -20 420 0 {}
N 360 -350 360 -250 {}
N 360 -250 360 -150 {}
N 360 -150 360 -50 {}
N 360 -50 360 80 {}
N 420 -500 420 -560 {}
N 480 -350 460 -350 {}
N 520 -620 520 -500 {}
N 520 -500 520 -380 {}
N 520 -320 520 -280 {}
N 480 -250 460 -250 {}
N 520 -220 520 -180 {}
N 480 -150 460 -150 {}
N 520 -120 520 -80 {}
N 480 -50 460 -50 {}
N 520 -20 520 0 {}
N 460 -350 460 -250 {}
N 460 -250 460 -150 {}
N 460 -150 460 -50 {}
N 460 -50 460 80 {}
N 520 -680 520 -720 {}
N 520 -720 730 -720 {}
N 730 -720 930 -720 {}
N 930 -720 1130 -720 {}
N 1130 -720 1330 -720 {}
N 1330 -720 1500 -720 {}
N 1500 -720 1530 -720 {}
N 1530 -720 1730 -720 {}
N 1730 -720 1910 -720 {}
N 1910 -720 1960 -720 {}
N 720 -80 720 -90 {}
N 720 -20 720 -10 {}
N 680 -50 660 -50 {}
N 660 -50 660 80 {}
N 730 -100 730 -540 {}
N 730 -540 730 -620 {}
N 730 -540 810 -540 {}
N 730 -680 730 -720 {}
N 810 -600 810 -800 {}
N 920 -180 920 -190 {}
N 920 -120 920 -110 {}
N 880 -150 860 -150 {}
N 860 -150 860 80 {}
N 930 -200 930 -540 {}
N 930 -540 930 -620 {}
N 930 -540 1010 -540 {}
N 930 -680 930 -720 {}
N 1010 -600 1010 -800 {}
N 1120 -280 1120 -290 {}
N 1120 -220 1120 -210 {}
N 1080 -250 1060 -250 {}
N 1060 -250 1060 80 {}
N 1130 -300 1130 -540 {}
N 1130 -540 1130 -620 {}
N 1130 -540 1210 -540 {}
N 1130 -680 1130 -720 {}
N 1210 -600 1210 -800 {}
N 1320 -380 1320 -390 {}
N 1320 -320 1320 -310 {}
N 1280 -350 1260 -350 {}
N 1260 -350 1260 80 {}
N 1330 -400 1330 -540 {}
N 1330 -540 1330 -620 {}
N 1330 -540 1410 -540 {}
N 1330 -680 1330 -720 {}
N 1410 -600 1410 -800 {}
N 1520 -480 1520 -490 {}
N 1520 -420 1520 -410 {}
N 1480 -450 1460 -450 {}
N 1460 -450 1460 80 {}
N 1530 -500 1530 -540 {}
N 1530 -540 1530 -620 {}
N 1530 -540 1610 -540 {}
N 1530 -680 1530 -720 {}
N 1610 -600 1610 -800 {}
N 820 -80 820 -90 {}
N 820 -20 820 -10 {}
N 780 -50 760 -50 {}
N 760 -50 760 80 {}
N 1020 -180 1020 -190 {}
N 1020 -120 1020 -110 {}
N 980 -150 960 -150 {}
N 960 -150 960 80 {}
N 1220 -280 1220 -290 {}
N 1220 -220 1220 -210 {}
N 1180 -250 1160 -250 {}
N 1160 -250 1160 80 {}
N 1420 -380 1420 -390 {}
N 1420 -320 1420 -310 {}
N 1380 -350 1360 -350 {}
N 1360 -350 1360 80 {}
N 1720 -480 1720 -490 {}
N 1720 -420 1720 -410 {}
N 1680 -450 1660 -450 {}
N 1660 -450 1660 80 {}
N 1730 -500 1730 -620 {}
N 1730 -680 1730 -720 {}
N 830 -100 930 -100 {}
N 930 -100 1030 -100 {}
N 1030 -200 1130 -200 {}
N 1130 -200 1230 -200 {}
N 1230 -300 1330 -300 {}
N 1330 -300 1430 -300 {}
N 1430 -400 1530 -400 {}
N 1530 -400 1730 -400 {}
N 760 -800 810 -800 {}
N 810 -800 1010 -800 {}
N 1010 -800 1210 -800 {}
N 1210 -800 1300 -800 {}
N 1300 -800 1410 -800 {}
N 1410 -800 1610 -800 {}
N 1610 -800 1800 -800 {}
N 1800 -1180 1800 -1200 {}
N 1800 -1120 1800 -800 {}
N 1910 -760 1910 -720 {}
N 1900 -1060 1900 -1070 {}
N 1900 -1000 1900 -990 {}
N 1910 -1180 1910 -1200 {}
N 1910 -1120 1910 -1080 {}
N 1860 -1030 1840 -1030 {}
N 1840 -1030 1840 -940 {}
N 2100 -1060 2100 -1070 {}
N 2100 -1000 2100 -990 {}
N 2110 -1180 2110 -1200 {}
N 2110 -1120 2110 -1080 {}
N 2060 -1030 2040 -1030 {}
N 2040 -1030 2040 -940 {}
N 2300 -1060 2300 -1070 {}
N 2300 -1000 2300 -990 {}
N 2310 -1180 2310 -1200 {}
N 2310 -1120 2310 -1080 {}
N 2260 -1030 2240 -1030 {}
N 2240 -1030 2240 -940 {}
N 1910 -980 1910 -940 {}
N 1910 -940 1910 -820 {}
N 1840 -940 1910 -940 {}
N 1910 -940 2040 -940 {}
N 2040 -940 2050 -940 {}
N 2050 -940 2150 -940 {}
N 2150 -940 2240 -940 {}
N 2110 -980 2110 -950 {}
N 2110 -950 2110 -920 {}
N 2070 -890 2050 -890 {}
N 2050 -890 2050 -940 {}
N 2110 -860 2110 -780 {}
N 2110 -780 2110 -700 {}
N 2100 -570 2100 -580 {}
N 2100 -510 2100 -500 {}
N 2110 -640 2110 -590 {}
N 2110 -490 2110 0 {}
N 2110 -780 2040 -780 {}
N 2040 -780 2000 -780 {}
N 2040 -780 2040 -700 {}
N 2040 -700 2040 -540 {}
N 2040 -540 2040 -460 {}
N 2040 -460 2440 -460 {}
N 2440 -460 2440 -540 {}
N 2060 -540 2040 -540 {}
N 2300 -570 2300 -580 {}
N 2300 -510 2300 -500 {}
N 2310 -980 2310 -670 {}
N 2310 -670 2310 -590 {}
N 2310 -490 2310 0 {}
N 2260 -540 2240 -540 {}
N 2240 -540 2240 -670 {}
N 2500 -570 2500 -580 {}
N 2500 -510 2500 -500 {}
N 2460 -540 2440 -540 {}
N 2510 -490 2510 0 {}
N 2510 -640 2510 -590 {}
N 2150 -670 2200 -670 {}
N 2200 -670 2240 -670 {}
N 2240 -670 2310 -670 {}
N 2310 -670 2380 -670 {}
N 2380 -670 2470 -670 {}
N 2510 -700 2510 -760 {}
N 2510 -760 2600 -760 {}
N 2600 -760 2660 -760 {}
N 2000 -330 2000 -460 {}
N 2000 -460 2040 -460 {}
N 2000 -270 2000 0 {}
N 2380 -330 2380 -670 {}
N 2380 -270 2380 0 {}
