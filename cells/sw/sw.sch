v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -1000 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -600 -960 0 0 {name=p2 lab=VSSA}
C {devices/iopin.sym} -600 -920 0 0 {name=p3 lab=VDDD}
C {devices/iopin.sym} -600 -880 0 0 {name=p4 lab=VSSD}
C {devices/iopin.sym} -600 -840 0 0 {name=p5 lab=VREFB}
C {devices/iopin.sym} -600 -800 0 0 {name=p6 lab=SNS}
C {devices/iopin.sym} -600 -760 0 0 {name=p7 lab=DRVO}
C {devices/iopin.sym} -600 -720 0 0 {name=p8 lab=SINKO}
C {devices/ipin.sym} -600 -680 0 0 {name=p9 lab=PD}
C {devices/ipin.sym} -600 -640 0 0 {name=p10 lab=REF}
C {devices/ipin.sym} -600 -600 0 0 {name=p11 lab=DRV}
C {devices/ipin.sym} -600 -560 0 0 {name=p12 lab=BOT}
C {devices/ipin.sym} -600 -520 0 0 {name=p13 lab=SINK}
C {devices/opin.sym} -600 -480 0 0 {name=p14 lab=PDA}
C {devices/opin.sym} -600 -440 0 0 {name=p15 lab=PDAB}
C {devices/opin.sym} -600 -400 0 0 {name=p16 lab=DN}
C {devices/opin.sym} -600 -360 0 0 {name=p17 lab=DPB}
T {level shifters from the sequencer's supply} 0 -1100 0 0 0.3 0.3 {}
C {sw/ls.sym} 0 -1000 0 0 {name=xlspd }
C {devices/lab_pin.sym} -100 -990 0 0 {name=l18 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -100 -970 0 0 {name=l19 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} -100 -950 0 0 {name=l20 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} -100 -930 0 0 {name=l21 sig_type=std_logic lab=VSSD}
C {devices/lab_pin.sym} -100 -910 0 0 {name=l22 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 100 -990 0 1 {name=l23 sig_type=std_logic lab=PDA}
C {devices/lab_pin.sym} 100 -970 0 1 {name=l24 sig_type=std_logic lab=PDAB}
C {sw/ls.sym} 400 -1000 0 0 {name=xlsref }
C {devices/lab_pin.sym} 300 -990 0 0 {name=l25 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 300 -970 0 0 {name=l26 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 300 -950 0 0 {name=l27 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 300 -930 0 0 {name=l28 sig_type=std_logic lab=VSSD}
C {devices/lab_pin.sym} 300 -910 0 0 {name=l29 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 500 -990 0 1 {name=l30 sig_type=std_logic lab=REFA}
C {devices/lab_pin.sym} 500 -970 0 1 {name=l31 sig_type=std_logic lab=REFAB}
C {sw/ls.sym} 800 -1000 0 0 {name=xlsdrv }
C {devices/lab_pin.sym} 700 -990 0 0 {name=l32 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 700 -970 0 0 {name=l33 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 700 -950 0 0 {name=l34 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 700 -930 0 0 {name=l35 sig_type=std_logic lab=VSSD}
C {devices/lab_pin.sym} 700 -910 0 0 {name=l36 sig_type=std_logic lab=DRV}
C {devices/lab_pin.sym} 900 -990 0 1 {name=l37 sig_type=std_logic lab=DRVA}
C {devices/lab_pin.sym} 900 -970 0 1 {name=l38 sig_type=std_logic lab=DRVAB}
C {sw/ls.sym} 1200 -1000 0 0 {name=xlsbot }
C {devices/lab_pin.sym} 1100 -990 0 0 {name=l39 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1100 -970 0 0 {name=l40 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1100 -950 0 0 {name=l41 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 1100 -930 0 0 {name=l42 sig_type=std_logic lab=VSSD}
C {devices/lab_pin.sym} 1100 -910 0 0 {name=l43 sig_type=std_logic lab=BOT}
C {devices/lab_pin.sym} 1300 -990 0 1 {name=l44 sig_type=std_logic lab=BOTA}
C {devices/lab_pin.sym} 1300 -970 0 1 {name=l45 sig_type=std_logic lab=BOTAB}
C {sw/ls.sym} 1600 -1000 0 0 {name=xlssink }
C {devices/lab_pin.sym} 1500 -990 0 0 {name=l46 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1500 -970 0 0 {name=l47 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1500 -950 0 0 {name=l48 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 1500 -930 0 0 {name=l49 sig_type=std_logic lab=VSSD}
C {devices/lab_pin.sym} 1500 -910 0 0 {name=l50 sig_type=std_logic lab=SINK}
C {devices/lab_pin.sym} 1700 -990 0 1 {name=l51 sig_type=std_logic lab=SINKA}
C {devices/lab_pin.sym} 1700 -970 0 1 {name=l52 sig_type=std_logic lab=SINKAB}
T {break-before-make on every pair that could short VREFB to VSSA, and on sink/dump} 0 -700 0 0 0.3 0.3 {}
C {sw/nol.sym} 0 -600 0 0 {name=xnol0 }
C {devices/lab_pin.sym} -100 -590 0 0 {name=l53 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -100 -570 0 0 {name=l54 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} -100 -550 0 0 {name=l55 sig_type=std_logic lab=DRVA}
C {devices/lab_pin.sym} 100 -590 0 1 {name=l56 sig_type=std_logic lab=DRVON}
C {devices/lab_pin.sym} 100 -570 0 1 {name=l57 sig_type=std_logic lab=DRVONB}
C {devices/lab_pin.sym} 100 -550 0 1 {name=l58 sig_type=std_logic lab=DRVOFF}
C {devices/lab_pin.sym} 100 -530 0 1 {name=l59 sig_type=std_logic lab=DRVOFFB}
C {sw/nol.sym} 400 -600 0 0 {name=xnol1 }
C {devices/lab_pin.sym} 300 -590 0 0 {name=l60 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 300 -570 0 0 {name=l61 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 300 -550 0 0 {name=l62 sig_type=std_logic lab=BOTA}
C {devices/lab_pin.sym} 500 -590 0 1 {name=l63 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 500 -570 0 1 {name=l64 sig_type=std_logic lab=DNB}
C {devices/lab_pin.sym} 500 -550 0 1 {name=l65 sig_type=std_logic lab=BOTUP}
C {devices/lab_pin.sym} 500 -530 0 1 {name=l66 sig_type=std_logic lab=DPB}
C {sw/nol.sym} 800 -600 0 0 {name=xnol2 }
C {devices/lab_pin.sym} 700 -590 0 0 {name=l67 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 700 -570 0 0 {name=l68 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 700 -550 0 0 {name=l69 sig_type=std_logic lab=SINKA}
C {devices/lab_pin.sym} 900 -590 0 1 {name=l70 sig_type=std_logic lab=SNKON}
C {devices/lab_pin.sym} 900 -570 0 1 {name=l71 sig_type=std_logic lab=SNKONB}
C {devices/lab_pin.sym} 900 -550 0 1 {name=l72 sig_type=std_logic lab=DMPON}
C {devices/lab_pin.sym} 900 -530 0 1 {name=l73 sig_type=std_logic lab=DMPONB}
T {S_ref: sense node to VREFB; the PMOS carries it (0.8 V of drive)} 0 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPREF l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l74 sig_type=std_logic lab=VREFB}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l75 sig_type=std_logic lab=REFAB}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l76 sig_type=std_logic lab=SNS}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l77 sig_type=std_logic lab=VDDA}
T {1.5 kOhm at ss, 1.08 V, 0 C} 80 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -50 0 0 {name=MNREF l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l78 sig_type=std_logic lab=SNS}
C {devices/lab_pin.sym} -20 -50 0 0 {name=l79 sig_type=std_logic lab=REFA}
C {devices/lab_pin.sym} 20 -20 0 1 {name=l80 sig_type=std_logic lab=VREFB}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l81 sig_type=std_logic lab=VSSA}
T {helps below 0.5 V in power-down} 80 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=MPREFD l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l82 sig_type=std_logic lab=SNS}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l83 sig_type=std_logic lab=REFA}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l84 sig_type=std_logic lab=SNS}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l85 sig_type=std_logic lab=VDDA}
T {half-size dummy} 380 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -50 0 0 {name=MNREFD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -80 0 1 {name=l86 sig_type=std_logic lab=SNS}
C {devices/lab_pin.sym} 280 -50 0 0 {name=l87 sig_type=std_logic lab=REFAB}
C {devices/lab_pin.sym} 320 -20 0 1 {name=l88 sig_type=std_logic lab=SNS}
C {devices/lab_pin.sym} 320 -50 0 1 {name=l89 sig_type=std_logic lab=VSSA}
T {half-size dummy} 380 -60 0 0 0.2 0.2 {}
T {S_sink and S_dump: the sink's output to SNS or to VREFB} 700 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -200 0 0 {name=MPSNK l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -230 0 1 {name=l90 sig_type=std_logic lab=SNS}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l91 sig_type=std_logic lab=SNKONB}
C {devices/lab_pin.sym} 720 -170 0 1 {name=l92 sig_type=std_logic lab=SINKO}
C {devices/lab_pin.sym} 720 -200 0 1 {name=l93 sig_type=std_logic lab=VDDA}
T {carries 22 nA: small} 780 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -50 0 0 {name=MNSNK l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -80 0 1 {name=l94 sig_type=std_logic lab=SINKO}
C {devices/lab_pin.sym} 680 -50 0 0 {name=l95 sig_type=std_logic lab=SNKON}
C {devices/lab_pin.sym} 720 -20 0 1 {name=l96 sig_type=std_logic lab=SNS}
C {devices/lab_pin.sym} 720 -50 0 1 {name=l97 sig_type=std_logic lab=VSSA}
T {half the pmos} 780 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=MPSNKD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l98 sig_type=std_logic lab=SNS}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l99 sig_type=std_logic lab=SNKON}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l100 sig_type=std_logic lab=SNS}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l101 sig_type=std_logic lab=VDDA}
T {half-size dummy} 1080 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -50 0 0 {name=MNSNKD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -80 0 1 {name=l102 sig_type=std_logic lab=SNS}
C {devices/lab_pin.sym} 980 -50 0 0 {name=l103 sig_type=std_logic lab=SNKONB}
C {devices/lab_pin.sym} 1020 -20 0 1 {name=l104 sig_type=std_logic lab=SNS}
C {devices/lab_pin.sym} 1020 -50 0 1 {name=l105 sig_type=std_logic lab=VSSA}
T {half-size dummy (width floor)} 1080 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -200 0 0 {name=MPDMP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -230 0 1 {name=l106 sig_type=std_logic lab=VREFB}
C {devices/lab_pin.sym} 1280 -200 0 0 {name=l107 sig_type=std_logic lab=DMPONB}
C {devices/lab_pin.sym} 1320 -170 0 1 {name=l108 sig_type=std_logic lab=SINKO}
C {devices/lab_pin.sym} 1320 -200 0 1 {name=l109 sig_type=std_logic lab=VDDA}
T {holds the sink's node at VREFB} 1380 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -50 0 0 {name=MNDMP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -80 0 1 {name=l110 sig_type=std_logic lab=SINKO}
C {devices/lab_pin.sym} 1280 -50 0 0 {name=l111 sig_type=std_logic lab=DMPON}
C {devices/lab_pin.sym} 1320 -20 0 1 {name=l112 sig_type=std_logic lab=VREFB}
C {devices/lab_pin.sym} 1320 -50 0 1 {name=l113 sig_type=std_logic lab=VSSA}
T {half the pmos} 1380 -60 0 0 0.2 0.2 {}
T {sensor drive plate: VREFB or VSSA} 1700 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -200 0 0 {name=MPDRV l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 -230 0 1 {name=l114 sig_type=std_logic lab=VREFB}
C {devices/lab_pin.sym} 1680 -200 0 0 {name=l115 sig_type=std_logic lab=DRVONB}
C {devices/lab_pin.sym} 1720 -170 0 1 {name=l116 sig_type=std_logic lab=DRVO}
C {devices/lab_pin.sym} 1720 -200 0 1 {name=l117 sig_type=std_logic lab=VDDA}
T {8 pF in a few ns} 1780 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -50 0 0 {name=MNDRV l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 -80 0 1 {name=l118 sig_type=std_logic lab=DRVO}
C {devices/lab_pin.sym} 1680 -50 0 0 {name=l119 sig_type=std_logic lab=DRVON}
C {devices/lab_pin.sym} 1720 -20 0 1 {name=l120 sig_type=std_logic lab=VREFB}
C {devices/lab_pin.sym} 1720 -50 0 1 {name=l121 sig_type=std_logic lab=VSSA}
T {helps the pmos near 0 V} 1780 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -50 0 0 {name=MNDRVL l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -80 0 1 {name=l122 sig_type=std_logic lab=DRVO}
C {devices/lab_pin.sym} 1980 -50 0 0 {name=l123 sig_type=std_logic lab=DRVOFF}
C {devices/lab_pin.sym} 2020 -20 0 1 {name=l124 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 2020 -50 0 1 {name=l125 sig_type=std_logic lab=VSSA}
T {to VSSA} 2080 -60 0 0 0.2 0.2 {}
T {estimated wire loads} 0 100 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 200 0 0 {name=W0 model=cparasitic C=40f spiceprefix=X}
C {devices/lab_pin.sym} 0 170 0 1 {name=l126 sig_type=std_logic lab=SNS}
C {devices/lab_pin.sym} 0 230 0 1 {name=l127 sig_type=std_logic lab=VSSA}
T {switch cluster, 30 um} 40 210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 200 0 0 {name=W1 model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 200 170 0 1 {name=l128 sig_type=std_logic lab=DRVO}
C {devices/lab_pin.sym} 200 230 0 1 {name=l129 sig_type=std_logic lab=VSSA}
T {to the pad} 240 210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 200 0 0 {name=W2 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 400 170 0 1 {name=l130 sig_type=std_logic lab=SINKO}
C {devices/lab_pin.sym} 400 230 0 1 {name=l131 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 600 200 0 0 {name=W3 model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 600 170 0 1 {name=l132 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 600 230 0 1 {name=l133 sig_type=std_logic lab=VSSA}
T {across the array's drivers} 640 210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 200 0 0 {name=W4 model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 800 170 0 1 {name=l134 sig_type=std_logic lab=DPB}
C {devices/lab_pin.sym} 800 230 0 1 {name=l135 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1000 200 0 0 {name=W5 model=cparasitic C=40f spiceprefix=X}
C {devices/lab_pin.sym} 1000 170 0 1 {name=l136 sig_type=std_logic lab=PDA}
C {devices/lab_pin.sym} 1000 230 0 1 {name=l137 sig_type=std_logic lab=VSSA}
T {to every block} 1040 210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 200 0 0 {name=W6 model=cparasitic C=40f spiceprefix=X}
C {devices/lab_pin.sym} 1200 170 0 1 {name=l138 sig_type=std_logic lab=PDAB}
C {devices/lab_pin.sym} 1200 230 0 1 {name=l139 sig_type=std_logic lab=VSSA}
