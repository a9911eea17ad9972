v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -1200 0 0 {name=p1 lab=VSSA}
C {devices/iopin.sym} -400 -1160 0 0 {name=p2 lab=TOP}
C {devices/iopin.sym} -400 -1120 0 0 {name=p3 lab=VREFB}
C {devices/ipin.sym} -400 -1080 0 0 {name=p4 lab=DN}
C {devices/ipin.sym} -400 -1040 0 0 {name=p5 lab=DPB}
C {devices/ipin.sym} -400 -1000 0 0 {name=p6 lab=OTRIM9}
C {devices/ipin.sym} -400 -960 0 0 {name=p7 lab=OTRIM8}
C {devices/ipin.sym} -400 -920 0 0 {name=p8 lab=OTRIM7}
C {devices/ipin.sym} -400 -880 0 0 {name=p9 lab=OTRIM6}
C {devices/ipin.sym} -400 -840 0 0 {name=p10 lab=OTRIM5}
C {devices/ipin.sym} -400 -800 0 0 {name=p11 lab=OTRIM4}
C {devices/ipin.sym} -400 -760 0 0 {name=p12 lab=OTRIM3}
C {devices/ipin.sym} -400 -720 0 0 {name=p13 lab=OTRIM2}
C {devices/ipin.sym} -400 -680 0 0 {name=p14 lab=OTRIM1}
C {devices/ipin.sym} -400 -640 0 0 {name=p15 lab=OTRIM0}
T {ports} -420 -1280 0 0 0.3 0.3 {}
T {unit array: every unit 1.2 x 1.2 um (2.35 fF), one instance each} 0 -1380 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 -1250 0 0 {name=CB[1591:0] model=cap_cmim w=1.2e-6 l=1.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -1280 0 1 {name=l16 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 0 -1220 0 1 {name=l17 sig_type=std_logic lab=BOTB}
T {base, 1592 units: Cr at OTRIM 512 near 4.95 pF} 40 -1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 -1250 0 0 {name=C0 model=cap_cmim w=1.2e-6 l=1.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -1280 0 1 {name=l18 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 200 -1220 0 1 {name=l19 sig_type=std_logic lab=BOT0}
T {bit 0, one unit} 240 -1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 -1250 0 0 {name=C1[1:0] model=cap_cmim w=1.2e-6 l=1.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 -1280 0 1 {name=l20 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 360 -1220 0 1 {name=l21 sig_type=std_logic lab=BOT1}
T {bit 1} 400 -1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 -1250 0 0 {name=C2[3:0] model=cap_cmim w=1.2e-6 l=1.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 -1280 0 1 {name=l22 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 520 -1220 0 1 {name=l23 sig_type=std_logic lab=BOT2}
T {bit 2} 560 -1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 680 -1250 0 0 {name=C3[7:0] model=cap_cmim w=1.2e-6 l=1.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 680 -1280 0 1 {name=l24 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 680 -1220 0 1 {name=l25 sig_type=std_logic lab=BOT3}
T {bit 3} 720 -1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 -1250 0 0 {name=C4[15:0] model=cap_cmim w=1.2e-6 l=1.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 -1280 0 1 {name=l26 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 840 -1220 0 1 {name=l27 sig_type=std_logic lab=BOT4}
T {bit 4} 880 -1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -1250 0 0 {name=C5[31:0] model=cap_cmim w=1.2e-6 l=1.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -1280 0 1 {name=l28 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 1000 -1220 0 1 {name=l29 sig_type=std_logic lab=BOT5}
T {bit 5} 1040 -1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1160 -1250 0 0 {name=C6[63:0] model=cap_cmim w=1.2e-6 l=1.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1160 -1280 0 1 {name=l30 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 1160 -1220 0 1 {name=l31 sig_type=std_logic lab=BOT6}
T {bit 6} 1200 -1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1320 -1250 0 0 {name=C7[127:0] model=cap_cmim w=1.2e-6 l=1.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -1280 0 1 {name=l32 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 1320 -1220 0 1 {name=l33 sig_type=std_logic lab=BOT7}
T {bit 7} 1360 -1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1480 -1250 0 0 {name=C8[255:0] model=cap_cmim w=1.2e-6 l=1.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1480 -1280 0 1 {name=l34 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 1480 -1220 0 1 {name=l35 sig_type=std_logic lab=BOT8}
T {bit 8} 1520 -1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1640 -1250 0 0 {name=C9[511:0] model=cap_cmim w=1.2e-6 l=1.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1640 -1280 0 1 {name=l36 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 1640 -1220 0 1 {name=l37 sig_type=std_logic lab=BOT9}
T {bit 9} 1680 -1240 0 0 0.2 0.2 {}
T {estimated wire loads} 0 -1100 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 -1020 0 0 {name=WT model=cparasitic C=150f spiceprefix=X}
C {devices/lab_pin.sym} 0 -1050 0 1 {name=l38 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 0 -990 0 1 {name=l39 sig_type=std_logic lab=VSSA}
T {top plates, 100 x 100 um grid} 40 -1010 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 160 -1020 0 0 {name=WB model=cparasitic C=100f spiceprefix=X}
C {devices/lab_pin.sym} 160 -1050 0 1 {name=l40 sig_type=std_logic lab=BOTB}
C {devices/lab_pin.sym} 160 -990 0 1 {name=l41 sig_type=std_logic lab=VSSA}
T {base bottoms} 200 -1010 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 -1020 0 0 {name=W0 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 320 -1050 0 1 {name=l42 sig_type=std_logic lab=BOT0}
C {devices/lab_pin.sym} 320 -990 0 1 {name=l43 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 450 -1020 0 0 {name=W1 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 450 -1050 0 1 {name=l44 sig_type=std_logic lab=BOT1}
C {devices/lab_pin.sym} 450 -990 0 1 {name=l45 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 580 -1020 0 0 {name=W2 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 580 -1050 0 1 {name=l46 sig_type=std_logic lab=BOT2}
C {devices/lab_pin.sym} 580 -990 0 1 {name=l47 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 710 -1020 0 0 {name=W3 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 710 -1050 0 1 {name=l48 sig_type=std_logic lab=BOT3}
C {devices/lab_pin.sym} 710 -990 0 1 {name=l49 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 840 -1020 0 0 {name=W4 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 840 -1050 0 1 {name=l50 sig_type=std_logic lab=BOT4}
C {devices/lab_pin.sym} 840 -990 0 1 {name=l51 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 970 -1020 0 0 {name=W5 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 970 -1050 0 1 {name=l52 sig_type=std_logic lab=BOT5}
C {devices/lab_pin.sym} 970 -990 0 1 {name=l53 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1100 -1020 0 0 {name=W6 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1100 -1050 0 1 {name=l54 sig_type=std_logic lab=BOT6}
C {devices/lab_pin.sym} 1100 -990 0 1 {name=l55 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1230 -1020 0 0 {name=W7 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1230 -1050 0 1 {name=l56 sig_type=std_logic lab=BOT7}
C {devices/lab_pin.sym} 1230 -990 0 1 {name=l57 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1360 -1020 0 0 {name=W8 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 1360 -1050 0 1 {name=l58 sig_type=std_logic lab=BOT8}
C {devices/lab_pin.sym} 1360 -990 0 1 {name=l59 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1490 -1020 0 0 {name=W9 model=cparasitic C=40f spiceprefix=X}
C {devices/lab_pin.sym} 1490 -1050 0 1 {name=l60 sig_type=std_logic lab=BOT9}
C {devices/lab_pin.sym} 1490 -990 0 1 {name=l61 sig_type=std_logic lab=VSSA}
T {bottom-plate drivers} 0 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -800 0 0 {name=MPB l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -830 0 1 {name=l62 sig_type=std_logic lab=VREFB}
C {devices/lab_pin.sym} -20 -800 0 0 {name=l63 sig_type=std_logic lab=DPB}
C {devices/lab_pin.sym} 20 -770 0 1 {name=l64 sig_type=std_logic lab=BOTB}
C {devices/lab_pin.sym} 20 -800 0 1 {name=l65 sig_type=std_logic lab=VREFB}
T {base pull-up, settles 3.7 pF in 0.1 us} 80 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -650 0 0 {name=MNB l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -680 0 1 {name=l66 sig_type=std_logic lab=BOTB}
C {devices/lab_pin.sym} -20 -650 0 0 {name=l67 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 20 -620 0 1 {name=l68 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 20 -650 0 1 {name=l69 sig_type=std_logic lab=VSSA}
T {base pull-down} 80 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -800 0 0 {name=MPD0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -830 0 1 {name=l70 sig_type=std_logic lab=VREFB}
C {devices/lab_pin.sym} 280 -800 0 0 {name=l71 sig_type=std_logic lab=DPB}
C {devices/lab_pin.sym} 320 -770 0 1 {name=l72 sig_type=std_logic lab=BOT0}
C {devices/lab_pin.sym} 320 -800 0 1 {name=l73 sig_type=std_logic lab=VREFB}
T {follows DPB when on} 380 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -700 0 0 {name=MPO0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -730 0 1 {name=l74 sig_type=std_logic lab=VREFB}
C {devices/lab_pin.sym} 280 -700 0 0 {name=l75 sig_type=std_logic lab=OTRIM0}
C {devices/lab_pin.sym} 320 -670 0 1 {name=l76 sig_type=std_logic lab=BOT0}
C {devices/lab_pin.sym} 320 -700 0 1 {name=l77 sig_type=std_logic lab=VREFB}
T {holds an off bit at VREFB} 380 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -560 0 0 {name=MNO0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -590 0 1 {name=l78 sig_type=std_logic lab=BOT0}
C {devices/lab_pin.sym} 280 -560 0 0 {name=l79 sig_type=std_logic lab=OTRIM0}
C {devices/lab_pin.sym} 320 -530 0 1 {name=l80 sig_type=std_logic lab=MID0}
C {devices/lab_pin.sym} 320 -560 0 1 {name=l81 sig_type=std_logic lab=VSSA}
T {bit select in series} 380 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -460 0 0 {name=MND0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -490 0 1 {name=l82 sig_type=std_logic lab=MID0}
C {devices/lab_pin.sym} 280 -460 0 0 {name=l83 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l84 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 320 -460 0 1 {name=l85 sig_type=std_logic lab=VSSA}
T {follows DN} 380 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -800 0 0 {name=MPD1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 -830 0 1 {name=l86 sig_type=std_logic lab=VREFB}
C {devices/lab_pin.sym} 540 -800 0 0 {name=l87 sig_type=std_logic lab=DPB}
C {devices/lab_pin.sym} 580 -770 0 1 {name=l88 sig_type=std_logic lab=BOT1}
C {devices/lab_pin.sym} 580 -800 0 1 {name=l89 sig_type=std_logic lab=VREFB}
T {as bit 0: settling is set by the buffer} 640 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -700 0 0 {name=MPO1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 -730 0 1 {name=l90 sig_type=std_logic lab=VREFB}
C {devices/lab_pin.sym} 540 -700 0 0 {name=l91 sig_type=std_logic lab=OTRIM1}
C {devices/lab_pin.sym} 580 -670 0 1 {name=l92 sig_type=std_logic lab=BOT1}
C {devices/lab_pin.sym} 580 -700 0 1 {name=l93 sig_type=std_logic lab=VREFB}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -560 0 0 {name=MNO1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 -590 0 1 {name=l94 sig_type=std_logic lab=BOT1}
C {devices/lab_pin.sym} 540 -560 0 0 {name=l95 sig_type=std_logic lab=OTRIM1}
C {devices/lab_pin.sym} 580 -530 0 1 {name=l96 sig_type=std_logic lab=MID1}
C {devices/lab_pin.sym} 580 -560 0 1 {name=l97 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -460 0 0 {name=MND1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 -490 0 1 {name=l98 sig_type=std_logic lab=MID1}
C {devices/lab_pin.sym} 540 -460 0 0 {name=l99 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 580 -430 0 1 {name=l100 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 580 -460 0 1 {name=l101 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -800 0 0 {name=MPD2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 840 -830 0 1 {name=l102 sig_type=std_logic lab=VREFB}
C {devices/lab_pin.sym} 800 -800 0 0 {name=l103 sig_type=std_logic lab=DPB}
C {devices/lab_pin.sym} 840 -770 0 1 {name=l104 sig_type=std_logic lab=BOT2}
C {devices/lab_pin.sym} 840 -800 0 1 {name=l105 sig_type=std_logic lab=VREFB}
T {as bit 0: settling is set by the buffer} 900 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -700 0 0 {name=MPO2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 840 -730 0 1 {name=l106 sig_type=std_logic lab=VREFB}
C {devices/lab_pin.sym} 800 -700 0 0 {name=l107 sig_type=std_logic lab=OTRIM2}
C {devices/lab_pin.sym} 840 -670 0 1 {name=l108 sig_type=std_logic lab=BOT2}
C {devices/lab_pin.sym} 840 -700 0 1 {name=l109 sig_type=std_logic lab=VREFB}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -560 0 0 {name=MNO2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 840 -590 0 1 {name=l110 sig_type=std_logic lab=BOT2}
C {devices/lab_pin.sym} 800 -560 0 0 {name=l111 sig_type=std_logic lab=OTRIM2}
C {devices/lab_pin.sym} 840 -530 0 1 {name=l112 sig_type=std_logic lab=MID2}
C {devices/lab_pin.sym} 840 -560 0 1 {name=l113 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -460 0 0 {name=MND2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 840 -490 0 1 {name=l114 sig_type=std_logic lab=MID2}
C {devices/lab_pin.sym} 800 -460 0 0 {name=l115 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 840 -430 0 1 {name=l116 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 840 -460 0 1 {name=l117 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -800 0 0 {name=MPD3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 -830 0 1 {name=l118 sig_type=std_logic lab=VREFB}
C {devices/lab_pin.sym} 1060 -800 0 0 {name=l119 sig_type=std_logic lab=DPB}
C {devices/lab_pin.sym} 1100 -770 0 1 {name=l120 sig_type=std_logic lab=BOT3}
C {devices/lab_pin.sym} 1100 -800 0 1 {name=l121 sig_type=std_logic lab=VREFB}
T {as bit 0: settling is set by the buffer} 1160 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -700 0 0 {name=MPO3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 -730 0 1 {name=l122 sig_type=std_logic lab=VREFB}
C {devices/lab_pin.sym} 1060 -700 0 0 {name=l123 sig_type=std_logic lab=OTRIM3}
C {devices/lab_pin.sym} 1100 -670 0 1 {name=l124 sig_type=std_logic lab=BOT3}
C {devices/lab_pin.sym} 1100 -700 0 1 {name=l125 sig_type=std_logic lab=VREFB}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -560 0 0 {name=MNO3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 -590 0 1 {name=l126 sig_type=std_logic lab=BOT3}
C {devices/lab_pin.sym} 1060 -560 0 0 {name=l127 sig_type=std_logic lab=OTRIM3}
C {devices/lab_pin.sym} 1100 -530 0 1 {name=l128 sig_type=std_logic lab=MID3}
C {devices/lab_pin.sym} 1100 -560 0 1 {name=l129 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -460 0 0 {name=MND3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 -490 0 1 {name=l130 sig_type=std_logic lab=MID3}
C {devices/lab_pin.sym} 1060 -460 0 0 {name=l131 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 1100 -430 0 1 {name=l132 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1100 -460 0 1 {name=l133 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -800 0 0 {name=MPD4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1360 -830 0 1 {name=l134 sig_type=std_logic lab=VREFB}
C {devices/lab_pin.sym} 1320 -800 0 0 {name=l135 sig_type=std_logic lab=DPB}
C {devices/lab_pin.sym} 1360 -770 0 1 {name=l136 sig_type=std_logic lab=BOT4}
C {devices/lab_pin.sym} 1360 -800 0 1 {name=l137 sig_type=std_logic lab=VREFB}
T {as bit 0: settling is set by the buffer} 1420 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -700 0 0 {name=MPO4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1360 -730 0 1 {name=l138 sig_type=std_logic lab=VREFB}
C {devices/lab_pin.sym} 1320 -700 0 0 {name=l139 sig_type=std_logic lab=OTRIM4}
C {devices/lab_pin.sym} 1360 -670 0 1 {name=l140 sig_type=std_logic lab=BOT4}
C {devices/lab_pin.sym} 1360 -700 0 1 {name=l141 sig_type=std_logic lab=VREFB}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -560 0 0 {name=MNO4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1360 -590 0 1 {name=l142 sig_type=std_logic lab=BOT4}
C {devices/lab_pin.sym} 1320 -560 0 0 {name=l143 sig_type=std_logic lab=OTRIM4}
C {devices/lab_pin.sym} 1360 -530 0 1 {name=l144 sig_type=std_logic lab=MID4}
C {devices/lab_pin.sym} 1360 -560 0 1 {name=l145 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -460 0 0 {name=MND4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1360 -490 0 1 {name=l146 sig_type=std_logic lab=MID4}
C {devices/lab_pin.sym} 1320 -460 0 0 {name=l147 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 1360 -430 0 1 {name=l148 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1360 -460 0 1 {name=l149 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -800 0 0 {name=MPD5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -830 0 1 {name=l150 sig_type=std_logic lab=VREFB}
C {devices/lab_pin.sym} 1580 -800 0 0 {name=l151 sig_type=std_logic lab=DPB}
C {devices/lab_pin.sym} 1620 -770 0 1 {name=l152 sig_type=std_logic lab=BOT5}
C {devices/lab_pin.sym} 1620 -800 0 1 {name=l153 sig_type=std_logic lab=VREFB}
T {as bit 0: settling is set by the buffer} 1680 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -700 0 0 {name=MPO5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -730 0 1 {name=l154 sig_type=std_logic lab=VREFB}
C {devices/lab_pin.sym} 1580 -700 0 0 {name=l155 sig_type=std_logic lab=OTRIM5}
C {devices/lab_pin.sym} 1620 -670 0 1 {name=l156 sig_type=std_logic lab=BOT5}
C {devices/lab_pin.sym} 1620 -700 0 1 {name=l157 sig_type=std_logic lab=VREFB}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -560 0 0 {name=MNO5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -590 0 1 {name=l158 sig_type=std_logic lab=BOT5}
C {devices/lab_pin.sym} 1580 -560 0 0 {name=l159 sig_type=std_logic lab=OTRIM5}
C {devices/lab_pin.sym} 1620 -530 0 1 {name=l160 sig_type=std_logic lab=MID5}
C {devices/lab_pin.sym} 1620 -560 0 1 {name=l161 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -460 0 0 {name=MND5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -490 0 1 {name=l162 sig_type=std_logic lab=MID5}
C {devices/lab_pin.sym} 1580 -460 0 0 {name=l163 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 1620 -430 0 1 {name=l164 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1620 -460 0 1 {name=l165 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 -800 0 0 {name=MPD6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1880 -830 0 1 {name=l166 sig_type=std_logic lab=VREFB}
C {devices/lab_pin.sym} 1840 -800 0 0 {name=l167 sig_type=std_logic lab=DPB}
C {devices/lab_pin.sym} 1880 -770 0 1 {name=l168 sig_type=std_logic lab=BOT6}
C {devices/lab_pin.sym} 1880 -800 0 1 {name=l169 sig_type=std_logic lab=VREFB}
T {as bit 0: settling is set by the buffer} 1940 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 -700 0 0 {name=MPO6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1880 -730 0 1 {name=l170 sig_type=std_logic lab=VREFB}
C {devices/lab_pin.sym} 1840 -700 0 0 {name=l171 sig_type=std_logic lab=OTRIM6}
C {devices/lab_pin.sym} 1880 -670 0 1 {name=l172 sig_type=std_logic lab=BOT6}
C {devices/lab_pin.sym} 1880 -700 0 1 {name=l173 sig_type=std_logic lab=VREFB}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 -560 0 0 {name=MNO6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1880 -590 0 1 {name=l174 sig_type=std_logic lab=BOT6}
C {devices/lab_pin.sym} 1840 -560 0 0 {name=l175 sig_type=std_logic lab=OTRIM6}
C {devices/lab_pin.sym} 1880 -530 0 1 {name=l176 sig_type=std_logic lab=MID6}
C {devices/lab_pin.sym} 1880 -560 0 1 {name=l177 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 -460 0 0 {name=MND6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1880 -490 0 1 {name=l178 sig_type=std_logic lab=MID6}
C {devices/lab_pin.sym} 1840 -460 0 0 {name=l179 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 1880 -430 0 1 {name=l180 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1880 -460 0 1 {name=l181 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 -800 0 0 {name=MPD7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2140 -830 0 1 {name=l182 sig_type=std_logic lab=VREFB}
C {devices/lab_pin.sym} 2100 -800 0 0 {name=l183 sig_type=std_logic lab=DPB}
C {devices/lab_pin.sym} 2140 -770 0 1 {name=l184 sig_type=std_logic lab=BOT7}
C {devices/lab_pin.sym} 2140 -800 0 1 {name=l185 sig_type=std_logic lab=VREFB}
T {as bit 0: settling is set by the buffer} 2200 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 -700 0 0 {name=MPO7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2140 -730 0 1 {name=l186 sig_type=std_logic lab=VREFB}
C {devices/lab_pin.sym} 2100 -700 0 0 {name=l187 sig_type=std_logic lab=OTRIM7}
C {devices/lab_pin.sym} 2140 -670 0 1 {name=l188 sig_type=std_logic lab=BOT7}
C {devices/lab_pin.sym} 2140 -700 0 1 {name=l189 sig_type=std_logic lab=VREFB}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 -560 0 0 {name=MNO7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2140 -590 0 1 {name=l190 sig_type=std_logic lab=BOT7}
C {devices/lab_pin.sym} 2100 -560 0 0 {name=l191 sig_type=std_logic lab=OTRIM7}
C {devices/lab_pin.sym} 2140 -530 0 1 {name=l192 sig_type=std_logic lab=MID7}
C {devices/lab_pin.sym} 2140 -560 0 1 {name=l193 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 -460 0 0 {name=MND7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2140 -490 0 1 {name=l194 sig_type=std_logic lab=MID7}
C {devices/lab_pin.sym} 2100 -460 0 0 {name=l195 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 2140 -430 0 1 {name=l196 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 2140 -460 0 1 {name=l197 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 -800 0 0 {name=MPD8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2400 -830 0 1 {name=l198 sig_type=std_logic lab=VREFB}
C {devices/lab_pin.sym} 2360 -800 0 0 {name=l199 sig_type=std_logic lab=DPB}
C {devices/lab_pin.sym} 2400 -770 0 1 {name=l200 sig_type=std_logic lab=BOT8}
C {devices/lab_pin.sym} 2400 -800 0 1 {name=l201 sig_type=std_logic lab=VREFB}
T {as bit 0: settling is set by the buffer} 2460 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 -700 0 0 {name=MPO8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2400 -730 0 1 {name=l202 sig_type=std_logic lab=VREFB}
C {devices/lab_pin.sym} 2360 -700 0 0 {name=l203 sig_type=std_logic lab=OTRIM8}
C {devices/lab_pin.sym} 2400 -670 0 1 {name=l204 sig_type=std_logic lab=BOT8}
C {devices/lab_pin.sym} 2400 -700 0 1 {name=l205 sig_type=std_logic lab=VREFB}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 -560 0 0 {name=MNO8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2400 -590 0 1 {name=l206 sig_type=std_logic lab=BOT8}
C {devices/lab_pin.sym} 2360 -560 0 0 {name=l207 sig_type=std_logic lab=OTRIM8}
C {devices/lab_pin.sym} 2400 -530 0 1 {name=l208 sig_type=std_logic lab=MID8}
C {devices/lab_pin.sym} 2400 -560 0 1 {name=l209 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 -460 0 0 {name=MND8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2400 -490 0 1 {name=l210 sig_type=std_logic lab=MID8}
C {devices/lab_pin.sym} 2360 -460 0 0 {name=l211 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 2400 -430 0 1 {name=l212 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 2400 -460 0 1 {name=l213 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 -800 0 0 {name=MPD9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2660 -830 0 1 {name=l214 sig_type=std_logic lab=VREFB}
C {devices/lab_pin.sym} 2620 -800 0 0 {name=l215 sig_type=std_logic lab=DPB}
C {devices/lab_pin.sym} 2660 -770 0 1 {name=l216 sig_type=std_logic lab=BOT9}
C {devices/lab_pin.sym} 2660 -800 0 1 {name=l217 sig_type=std_logic lab=VREFB}
T {as bit 0: settling is set by the buffer} 2720 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 -700 0 0 {name=MPO9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2660 -730 0 1 {name=l218 sig_type=std_logic lab=VREFB}
C {devices/lab_pin.sym} 2620 -700 0 0 {name=l219 sig_type=std_logic lab=OTRIM9}
C {devices/lab_pin.sym} 2660 -670 0 1 {name=l220 sig_type=std_logic lab=BOT9}
C {devices/lab_pin.sym} 2660 -700 0 1 {name=l221 sig_type=std_logic lab=VREFB}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 -560 0 0 {name=MNO9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2660 -590 0 1 {name=l222 sig_type=std_logic lab=BOT9}
C {devices/lab_pin.sym} 2620 -560 0 0 {name=l223 sig_type=std_logic lab=OTRIM9}
C {devices/lab_pin.sym} 2660 -530 0 1 {name=l224 sig_type=std_logic lab=MID9}
C {devices/lab_pin.sym} 2660 -560 0 1 {name=l225 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 -460 0 0 {name=MND9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2660 -490 0 1 {name=l226 sig_type=std_logic lab=MID9}
C {devices/lab_pin.sym} 2620 -460 0 0 {name=l227 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 2660 -430 0 1 {name=l228 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 2660 -460 0 1 {name=l229 sig_type=std_logic lab=VSSA}
T {pull-up bodies on VREFB (own well): full gate drive at 0.8 V} 0 -380 0 0 0.2 0.2 {}
