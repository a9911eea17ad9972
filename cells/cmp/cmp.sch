v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -400 -560 0 0 {name=p2 lab=VSSA}
C {devices/ipin.sym} -400 -520 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -400 -480 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -400 -440 0 0 {name=p5 lab=OUT}
C {devices/iopin.sym} -400 -400 0 0 {name=p6 lab=IBIAS}
C {devices/ipin.sym} -400 -360 0 0 {name=p7 lab=PD}
C {devices/ipin.sym} -400 -320 0 0 {name=p8 lab=PDB}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MSW l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 2 0 {name=l1 sig_type=std_logic lab=VS}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l2 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=VDDA}
T {pd cut, 8 mv drop} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MPB l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 30 2 0 {name=l5 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 320 -30 2 0 {name=l6 sig_type=std_logic lab=VS}
C {devices/lab_pin.sym} 280 0 0 0 {name=l7 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 320 0 2 0 {name=l8 sig_type=std_logic lab=VS}
T {ibias diode, sink headroom} 240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPM l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 30 2 0 {name=l9 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 620 -30 2 0 {name=l10 sig_type=std_logic lab=VS}
C {devices/lab_pin.sym} 580 0 0 0 {name=l11 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 620 0 2 0 {name=l12 sig_type=std_logic lab=VS}
T {quarter of ibias} 540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MNB l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 2 0 {name=l13 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 920 30 2 0 {name=l14 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 880 0 0 0 {name=l15 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 920 0 2 0 {name=l16 sig_type=std_logic lab=VSSA}
T {bias unit 0.25 ua} 840 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNPD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 2 0 {name=l17 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1220 30 2 0 {name=l18 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l19 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1220 0 2 0 {name=l20 sig_type=std_logic lab=VSSA}
T {tails off in pd} 1140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M0 l=4u w=1u ng=1 m=11 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 2 0 {name=l21 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 1520 30 2 0 {name=l22 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l23 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1520 0 2 0 {name=l24 sig_type=std_logic lab=VSSA}
T {tail 11 units, 3.5 ua} 1440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=M1 l=0.7u w=60u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 220 2 0 {name=l25 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 20 280 2 0 {name=l26 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} -20 250 0 0 {name=l27 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 20 250 2 0 {name=l28 sig_type=std_logic lab=VSSA}
T {42 um2: 0.8 mv sigma; short l, gate current goes as l^2} -60 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 250 0 0 {name=M2 l=0.7u w=60u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 220 2 0 {name=l29 sig_type=std_logic lab=X2}
C {devices/lab_pin.sym} 320 280 2 0 {name=l30 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 280 250 0 0 {name=l31 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 320 250 2 0 {name=l32 sig_type=std_logic lab=VSSA}
T {42 um2: 0.8 mv sigma; short l, gate current goes as l^2} 240 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 250 0 0 {name=R1 w=0.5u l=39u model=rppd body=VSSA spiceprefix=X b=9 m=1}
C {devices/lab_pin.sym} 600 220 2 0 {name=l33 sig_type=std_logic lab=VS}
C {devices/lab_pin.sym} 600 280 2 0 {name=l34 sig_type=std_logic lab=X1}
T {0.36 v drop, low noise} 540 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 250 0 0 {name=R2 w=0.5u l=39u model=rppd body=VSSA spiceprefix=X b=9 m=1}
C {devices/lab_pin.sym} 900 220 2 0 {name=l35 sig_type=std_logic lab=VS}
C {devices/lab_pin.sym} 900 280 2 0 {name=l36 sig_type=std_logic lab=X2}
T {0.36 v drop, low noise} 840 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 250 0 0 {name=MC1 l=10u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 220 2 0 {name=l37 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1220 280 2 0 {name=l38 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l39 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 1220 250 2 0 {name=l40 sig_type=std_logic lab=VSSA}
T {rc pole 0.5 mhz} 1140 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 250 0 0 {name=MC2 l=10u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 220 2 0 {name=l41 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1520 280 2 0 {name=l42 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1480 250 0 0 {name=l43 sig_type=std_logic lab=X2}
C {devices/lab_pin.sym} 1520 250 2 0 {name=l44 sig_type=std_logic lab=VSSA}
T {rc pole 0.5 mhz} 1440 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=M7 l=4u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 470 2 0 {name=l45 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 20 530 2 0 {name=l46 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} -20 500 0 0 {name=l47 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 20 500 2 0 {name=l48 sig_type=std_logic lab=VSSA}
T {tail 0.5 ua} -60 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 500 0 0 {name=MA l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 470 2 0 {name=l49 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 320 530 2 0 {name=l50 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 280 500 0 0 {name=l51 sig_type=std_logic lab=X2}
C {devices/lab_pin.sym} 320 500 2 0 {name=l52 sig_type=std_logic lab=VSSA}
T {offset / a1 small} 240 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=MB l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 470 2 0 {name=l53 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 620 530 2 0 {name=l54 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 580 500 0 0 {name=l55 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 620 500 2 0 {name=l56 sig_type=std_logic lab=VSSA}
T {offset / a1 small} 540 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 500 0 0 {name=PA l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 530 2 0 {name=l57 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 920 470 2 0 {name=l58 sig_type=std_logic lab=VS}
C {devices/lab_pin.sym} 880 500 0 0 {name=l59 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 920 500 2 0 {name=l60 sig_type=std_logic lab=VS}
T {load, fast pole} 840 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 500 0 0 {name=PB l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 530 2 0 {name=l61 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1220 470 2 0 {name=l62 sig_type=std_logic lab=VS}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l63 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1220 500 2 0 {name=l64 sig_type=std_logic lab=VS}
T {load, fast pole} 1140 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 500 0 0 {name=PAM l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 530 2 0 {name=l65 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1520 470 2 0 {name=l66 sig_type=std_logic lab=VS}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l67 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1520 500 2 0 {name=l68 sig_type=std_logic lab=VS}
T {mirror 1:2 to out} 1440 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 750 0 0 {name=PBM l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 780 2 0 {name=l69 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 20 720 2 0 {name=l70 sig_type=std_logic lab=VS}
C {devices/lab_pin.sym} -20 750 0 0 {name=l71 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 20 750 2 0 {name=l72 sig_type=std_logic lab=VS}
T {mirror 1:2} -60 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 750 0 0 {name=NC l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 720 2 0 {name=l73 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 320 780 2 0 {name=l74 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 280 750 0 0 {name=l75 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 320 750 2 0 {name=l76 sig_type=std_logic lab=VSSA}
T {mirror, offset / a1} 240 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 750 0 0 {name=NCM l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 720 2 0 {name=l77 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 620 780 2 0 {name=l78 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 580 750 0 0 {name=l79 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 620 750 2 0 {name=l80 sig_type=std_logic lab=VSSA}
T {mirror, offset / a1} 540 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 750 0 0 {name=MYC l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 720 2 0 {name=l81 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 920 780 2 0 {name=l82 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 880 750 0 0 {name=l83 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 920 750 2 0 {name=l84 sig_type=std_logic lab=VSSA}
T {clamps y near balance} 840 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 750 0 0 {name=MNY l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 720 2 0 {name=l85 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1220 780 2 0 {name=l86 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1180 750 0 0 {name=l87 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1220 750 2 0 {name=l88 sig_type=std_logic lab=VSSA}
T {y low in pd} 1140 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 750 0 0 {name=P3 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 780 2 0 {name=l89 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 1520 720 2 0 {name=l90 sig_type=std_logic lab=VS}
C {devices/lab_pin.sym} 1480 750 0 0 {name=l91 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1520 750 2 0 {name=l92 sig_type=std_logic lab=VS}
T {quarter of ibias} 1440 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=N3 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 970 2 0 {name=l93 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 20 1030 2 0 {name=l94 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l95 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 20 1000 2 0 {name=l96 sig_type=std_logic lab=VSSA}
T {nc current density} -60 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1000 0 0 {name=MNZ l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 970 2 0 {name=l97 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 320 1030 2 0 {name=l98 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l99 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 320 1000 2 0 {name=l100 sig_type=std_logic lab=VSSA}
T {z low in pd} 240 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1000 0 0 {name=PO1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1030 2 0 {name=l101 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} 620 970 2 0 {name=l102 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l103 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 620 1000 2 0 {name=l104 sig_type=std_logic lab=VDDA}
T {nor, pd side} 540 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1000 0 0 {name=PO2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1030 2 0 {name=l105 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 920 970 2 0 {name=l106 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l107 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 920 1000 2 0 {name=l108 sig_type=std_logic lab=VDDA}
T {nor, y side} 840 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=NO1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 970 2 0 {name=l109 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1220 1030 2 0 {name=l110 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l111 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 1220 1000 2 0 {name=l112 sig_type=std_logic lab=VSSA}
T {nor, min size} 1140 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1000 0 0 {name=NO2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 970 2 0 {name=l113 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1520 1030 2 0 {name=l114 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l115 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1520 1000 2 0 {name=l116 sig_type=std_logic lab=VSSA}
T {out low in pd} 1440 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1250 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 0 1220 2 0 {name=l117 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 0 1280 2 0 {name=l118 sig_type=std_logic lab=VSSA}
T {est. 40 um metal2} -60 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 1250 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 300 1220 2 0 {name=l119 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 300 1280 2 0 {name=l120 sig_type=std_logic lab=VSSA}
T {est. 40 um metal2} 240 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 1250 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 600 1220 2 0 {name=l121 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 600 1280 2 0 {name=l122 sig_type=std_logic lab=VSSA}
T {est. 15 um metal1} 540 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 1250 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 900 1220 2 0 {name=l123 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 900 1280 2 0 {name=l124 sig_type=std_logic lab=VSSA}
T {est. 25 um metal2} 840 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1250 0 0 {name=MQ1 l=0.3u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1220 2 0 {name=l125 sig_type=std_logic lab=X2}
C {devices/lab_pin.sym} 1220 1280 2 0 {name=l126 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 1180 1250 0 0 {name=l127 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 1220 1250 2 0 {name=l128 sig_type=std_logic lab=VSSA}
T {x2 feeds x1 past 0.1 v overdrive, m1 kept out of triode} 1140 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1250 0 0 {name=MQ2 l=0.3u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1220 2 0 {name=l129 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 1520 1280 2 0 {name=l130 sig_type=std_logic lab=X2}
C {devices/lab_pin.sym} 1480 1250 0 0 {name=l131 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1520 1250 2 0 {name=l132 sig_type=std_logic lab=VSSA}
T {mirror of mq1, keeps the pair symmetric} 1440 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1500 0 0 {name=CW5 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 0 1470 2 0 {name=l133 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 0 1530 2 0 {name=l134 sig_type=std_logic lab=VSSA}
T {est. 10 um metal1, clamp cross} -60 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 1500 0 0 {name=CW6 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 300 1470 2 0 {name=l135 sig_type=std_logic lab=X2}
C {devices/lab_pin.sym} 300 1530 2 0 {name=l136 sig_type=std_logic lab=VSSA}
T {est. 10 um metal1, clamp cross} 240 1550 0 0 0.2 0.2 {}
