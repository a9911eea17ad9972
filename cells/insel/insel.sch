v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ports} -820 -1000 0 0 0.3 0.3 {}
C {devices/iopin.sym} -700 -950 0 1 {name=p1 lab=VDDA}
C {devices/iopin.sym} -700 -910 0 1 {name=p2 lab=VSSA}
C {devices/iopin.sym} -700 -870 0 1 {name=p3 lab=VDDD}
C {devices/iopin.sym} -700 -830 0 1 {name=p4 lab=VSSD}
C {devices/iopin.sym} -700 -790 0 1 {name=p5 lab=VREFB}
C {devices/iopin.sym} -700 -750 0 1 {name=p6 lab=SNS}
C {devices/iopin.sym} -700 -710 0 1 {name=p7 lab=PAD1}
C {devices/iopin.sym} -700 -670 0 1 {name=p8 lab=PAD2}
C {devices/iopin.sym} -700 -630 0 1 {name=p9 lab=DRVB}
C {devices/iopin.sym} -700 -590 0 1 {name=p10 lab=DRV1}
C {devices/iopin.sym} -700 -550 0 1 {name=p11 lab=DRV2}
C {devices/ipin.sym} -700 -510 0 0 {name=p12 lab=SEL}
C {devices/ipin.sym} -700 -470 0 0 {name=p13 lab=HOLD}
C {devices/ipin.sym} -700 -430 0 0 {name=p14 lab=BOTR}
C {devices/opin.sym} -700 -390 0 1 {name=p15 lab=DNR}
C {devices/opin.sym} -700 -350 0 1 {name=p16 lab=DPBR}
T {level shifters from the sequencer's supply (the ls of sw)} -300 -1000 0 0 0.3 0.3 {}
C {sw/ls.sym} 0 -940 0 0 {name=xlssel}
C {devices/lab_pin.sym} -100 -930 0 0 {name=l1 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -100 -910 0 0 {name=l2 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} -100 -890 0 0 {name=l3 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} -100 -870 0 0 {name=l4 sig_type=std_logic lab=VSSD}
C {devices/lab_pin.sym} -100 -850 0 0 {name=l5 sig_type=std_logic lab=SEL}
C {devices/lab_pin.sym} 100 -930 0 1 {name=l6 sig_type=std_logic lab=SELA}
C {devices/lab_pin.sym} 100 -910 0 1 {name=l7 sig_type=std_logic lab=SELAB}
C {sw/ls.sym} 0 -760 0 0 {name=xlshold}
C {devices/lab_pin.sym} -100 -750 0 0 {name=l8 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -100 -730 0 0 {name=l9 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} -100 -710 0 0 {name=l10 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} -100 -690 0 0 {name=l11 sig_type=std_logic lab=VSSD}
C {devices/lab_pin.sym} -100 -670 0 0 {name=l12 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 100 -750 0 1 {name=l13 sig_type=std_logic lab=HOLDA}
C {devices/noconn.sym} 100 -730 0 0 {name=nc14}
C {sw/ls.sym} 0 -580 0 0 {name=xlsbotr}
C {devices/lab_pin.sym} -100 -570 0 0 {name=l15 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -100 -550 0 0 {name=l16 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} -100 -530 0 0 {name=l17 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} -100 -510 0 0 {name=l18 sig_type=std_logic lab=VSSD}
C {devices/lab_pin.sym} -100 -490 0 0 {name=l19 sig_type=std_logic lab=BOTR}
C {devices/lab_pin.sym} 100 -570 0 1 {name=l20 sig_type=std_logic lab=BOTRA}
C {devices/noconn.sym} 100 -550 0 0 {name=nc21}
T {SEL, HOLD and BOTR change only while the conversion is idle or in RESET,
with SNS on VREFB, except BOTR in a reference conversion, which drives the bank} -300 -420 0 0 0.2 0.2 {}
T {gate logic on VDDA} 400 -1000 0 0 0.3 0.3 {}
T {ON1 = not SEL and not HOLD; ON2 = SEL and not HOLD;
static during a conversion, so small: 1/0.13 pmos in series, 0.5/0.13 nmos} 400 -960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -860 0 0 {name=MPO1A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -760 0 0 {name=MPO1B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -660 0 0 {name=MNO1A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -660 0 0 {name=MNO1B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 500 -890 500 -910 {}
C {devices/lab_pin.sym} 500 -910 0 1 {name=l22 sig_type=std_logic lab=VDDA}
N 500 -830 500 -790 {}
N 500 -730 500 -710 {}
N 500 -710 500 -690 {}
N 500 -710 600 -710 {}
N 600 -710 600 -690 {}
N 600 -710 680 -710 {}
C {devices/lab_pin.sym} 680 -710 0 1 {name=l23 sig_type=std_logic lab=ON1}
N 500 -630 500 -610 {}
C {devices/lab_pin.sym} 500 -610 0 1 {name=l24 sig_type=std_logic lab=VSSA}
N 600 -630 600 -610 {}
C {devices/lab_pin.sym} 600 -610 0 1 {name=l25 sig_type=std_logic lab=VSSA}
N 500 -860 530 -860 {}
C {devices/lab_pin.sym} 530 -860 0 1 {name=l26 sig_type=std_logic lab=VDDA}
N 500 -760 530 -760 {}
C {devices/lab_pin.sym} 530 -760 0 1 {name=l27 sig_type=std_logic lab=VDDA}
N 500 -660 530 -660 {}
C {devices/lab_pin.sym} 530 -660 0 1 {name=l28 sig_type=std_logic lab=VSSA}
N 600 -660 630 -660 {}
C {devices/lab_pin.sym} 630 -660 0 1 {name=l29 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 460 -860 0 0 {name=l30 sig_type=std_logic lab=SELA}
C {devices/lab_pin.sym} 460 -760 0 0 {name=l31 sig_type=std_logic lab=HOLDA}
C {devices/lab_pin.sym} 460 -660 0 0 {name=l32 sig_type=std_logic lab=SELA}
C {devices/lab_pin.sym} 560 -660 0 0 {name=l33 sig_type=std_logic lab=HOLDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -860 0 0 {name=MPO2A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -760 0 0 {name=MPO2B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -660 0 0 {name=MNO2A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -660 0 0 {name=MNO2B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 800 -890 800 -910 {}
C {devices/lab_pin.sym} 800 -910 0 1 {name=l34 sig_type=std_logic lab=VDDA}
N 800 -830 800 -790 {}
N 800 -730 800 -710 {}
N 800 -710 800 -690 {}
N 800 -710 900 -710 {}
N 900 -710 900 -690 {}
N 900 -710 980 -710 {}
C {devices/lab_pin.sym} 980 -710 0 1 {name=l35 sig_type=std_logic lab=ON2}
N 800 -630 800 -610 {}
C {devices/lab_pin.sym} 800 -610 0 1 {name=l36 sig_type=std_logic lab=VSSA}
N 900 -630 900 -610 {}
C {devices/lab_pin.sym} 900 -610 0 1 {name=l37 sig_type=std_logic lab=VSSA}
N 800 -860 830 -860 {}
C {devices/lab_pin.sym} 830 -860 0 1 {name=l38 sig_type=std_logic lab=VDDA}
N 800 -760 830 -760 {}
C {devices/lab_pin.sym} 830 -760 0 1 {name=l39 sig_type=std_logic lab=VDDA}
N 800 -660 830 -660 {}
C {devices/lab_pin.sym} 830 -660 0 1 {name=l40 sig_type=std_logic lab=VSSA}
N 900 -660 930 -660 {}
C {devices/lab_pin.sym} 930 -660 0 1 {name=l41 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 760 -860 0 0 {name=l42 sig_type=std_logic lab=SELAB}
C {devices/lab_pin.sym} 760 -760 0 0 {name=l43 sig_type=std_logic lab=HOLDA}
C {devices/lab_pin.sym} 760 -660 0 0 {name=l44 sig_type=std_logic lab=SELAB}
C {devices/lab_pin.sym} 860 -660 0 0 {name=l45 sig_type=std_logic lab=HOLDA}
T {break-before-make (the nol of sw): A on with IN high, B with IN low, never both} 400 -520 0 0 0.3 0.3 {}
C {sw/nol.sym} 500 -460 0 0 {name=xnol1}
C {devices/lab_pin.sym} 400 -450 0 0 {name=l46 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 400 -430 0 0 {name=l47 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 400 -410 0 0 {name=l48 sig_type=std_logic lab=ON1}
C {devices/lab_pin.sym} 600 -450 0 1 {name=l49 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 600 -430 0 1 {name=l50 sig_type=std_logic lab=G1B}
C {devices/lab_pin.sym} 600 -410 0 1 {name=l51 sig_type=std_logic lab=H1}
C {devices/lab_pin.sym} 600 -390 0 1 {name=l52 sig_type=std_logic lab=H1B}
C {sw/nol.sym} 500 -320 0 0 {name=xnol2}
C {devices/lab_pin.sym} 400 -310 0 0 {name=l53 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 400 -290 0 0 {name=l54 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 400 -270 0 0 {name=l55 sig_type=std_logic lab=ON2}
C {devices/lab_pin.sym} 600 -310 0 1 {name=l56 sig_type=std_logic lab=G2}
C {devices/lab_pin.sym} 600 -290 0 1 {name=l57 sig_type=std_logic lab=G2B}
C {devices/lab_pin.sym} 600 -270 0 1 {name=l58 sig_type=std_logic lab=H2}
C {devices/lab_pin.sym} 600 -250 0 1 {name=l59 sig_type=std_logic lab=H2B}
C {sw/nol.sym} 500 -180 0 0 {name=xnold}
C {devices/lab_pin.sym} 400 -170 0 0 {name=l60 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 400 -150 0 0 {name=l61 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 400 -130 0 0 {name=l62 sig_type=std_logic lab=SELA}
C {devices/lab_pin.sym} 600 -170 0 1 {name=l63 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 600 -150 0 1 {name=l64 sig_type=std_logic lab=D2B}
C {devices/lab_pin.sym} 600 -130 0 1 {name=l65 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 600 -110 0 1 {name=l66 sig_type=std_logic lab=D1B}
C {sw/nol.sym} 500 -40 0 0 {name=xnolr}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l67 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 400 -10 0 0 {name=l68 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 400 10 0 0 {name=l69 sig_type=std_logic lab=BOTRA}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l70 sig_type=std_logic lab=DNR}
C {devices/noconn.sym} 600 -10 0 0 {name=nc71}
C {devices/noconn.sym} 600 10 0 0 {name=nc72}
C {devices/lab_pin.sym} 600 30 0 1 {name=l73 sig_type=std_logic lab=DPBR}
T {pad 1 gate (G1) against pad 1 hold (H1); pad 2 the same;
drive bus to DRV2 with DRV1 held (D2) against bus to DRV1 with DRV2 held (D1);
the bank's pull-down DNR against its pull-up DPBR, as DN and DPB of the base} 300 70 0 0 0.2 0.2 {}
T {estimated wire loads: 5 fF on each local line (about 40 um of Metal2)} 400 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 320 0 0 {name=WSELA model=cparasitic C=5f spiceprefix=X}
N 420 290 420 270 {}
C {devices/lab_pin.sym} 420 270 0 1 {name=l74 sig_type=std_logic lab=SELA}
N 420 350 420 370 {}
C {devices/lab_pin.sym} 420 370 0 1 {name=l75 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 480 320 0 0 {name=WSELAB model=cparasitic C=5f spiceprefix=X}
N 480 290 480 270 {}
C {devices/lab_pin.sym} 480 270 0 1 {name=l76 sig_type=std_logic lab=SELAB}
N 480 350 480 370 {}
C {devices/lab_pin.sym} 480 370 0 1 {name=l77 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 540 320 0 0 {name=WHOLDA model=cparasitic C=5f spiceprefix=X}
N 540 290 540 270 {}
C {devices/lab_pin.sym} 540 270 0 1 {name=l78 sig_type=std_logic lab=HOLDA}
N 540 350 540 370 {}
C {devices/lab_pin.sym} 540 370 0 1 {name=l79 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 600 320 0 0 {name=WBOTRA model=cparasitic C=5f spiceprefix=X}
N 600 290 600 270 {}
C {devices/lab_pin.sym} 600 270 0 1 {name=l80 sig_type=std_logic lab=BOTRA}
N 600 350 600 370 {}
C {devices/lab_pin.sym} 600 370 0 1 {name=l81 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 660 320 0 0 {name=WON1 model=cparasitic C=5f spiceprefix=X}
N 660 290 660 270 {}
C {devices/lab_pin.sym} 660 270 0 1 {name=l82 sig_type=std_logic lab=ON1}
N 660 350 660 370 {}
C {devices/lab_pin.sym} 660 370 0 1 {name=l83 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 720 320 0 0 {name=WON2 model=cparasitic C=5f spiceprefix=X}
N 720 290 720 270 {}
C {devices/lab_pin.sym} 720 270 0 1 {name=l84 sig_type=std_logic lab=ON2}
N 720 350 720 370 {}
C {devices/lab_pin.sym} 720 370 0 1 {name=l85 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 780 320 0 0 {name=WG1 model=cparasitic C=5f spiceprefix=X}
N 780 290 780 270 {}
C {devices/lab_pin.sym} 780 270 0 1 {name=l86 sig_type=std_logic lab=G1}
N 780 350 780 370 {}
C {devices/lab_pin.sym} 780 370 0 1 {name=l87 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 840 320 0 0 {name=WG1B model=cparasitic C=5f spiceprefix=X}
N 840 290 840 270 {}
C {devices/lab_pin.sym} 840 270 0 1 {name=l88 sig_type=std_logic lab=G1B}
N 840 350 840 370 {}
C {devices/lab_pin.sym} 840 370 0 1 {name=l89 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 900 320 0 0 {name=WH1 model=cparasitic C=5f spiceprefix=X}
N 900 290 900 270 {}
C {devices/lab_pin.sym} 900 270 0 1 {name=l90 sig_type=std_logic lab=H1}
N 900 350 900 370 {}
C {devices/lab_pin.sym} 900 370 0 1 {name=l91 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 960 320 0 0 {name=WH1B model=cparasitic C=5f spiceprefix=X}
N 960 290 960 270 {}
C {devices/lab_pin.sym} 960 270 0 1 {name=l92 sig_type=std_logic lab=H1B}
N 960 350 960 370 {}
C {devices/lab_pin.sym} 960 370 0 1 {name=l93 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1020 320 0 0 {name=WG2 model=cparasitic C=5f spiceprefix=X}
N 1020 290 1020 270 {}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l94 sig_type=std_logic lab=G2}
N 1020 350 1020 370 {}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l95 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1080 320 0 0 {name=WG2B model=cparasitic C=5f spiceprefix=X}
N 1080 290 1080 270 {}
C {devices/lab_pin.sym} 1080 270 0 1 {name=l96 sig_type=std_logic lab=G2B}
N 1080 350 1080 370 {}
C {devices/lab_pin.sym} 1080 370 0 1 {name=l97 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1140 320 0 0 {name=WH2 model=cparasitic C=5f spiceprefix=X}
N 1140 290 1140 270 {}
C {devices/lab_pin.sym} 1140 270 0 1 {name=l98 sig_type=std_logic lab=H2}
N 1140 350 1140 370 {}
C {devices/lab_pin.sym} 1140 370 0 1 {name=l99 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1200 320 0 0 {name=WH2B model=cparasitic C=5f spiceprefix=X}
N 1200 290 1200 270 {}
C {devices/lab_pin.sym} 1200 270 0 1 {name=l100 sig_type=std_logic lab=H2B}
N 1200 350 1200 370 {}
C {devices/lab_pin.sym} 1200 370 0 1 {name=l101 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1260 320 0 0 {name=WD1 model=cparasitic C=5f spiceprefix=X}
N 1260 290 1260 270 {}
C {devices/lab_pin.sym} 1260 270 0 1 {name=l102 sig_type=std_logic lab=D1}
N 1260 350 1260 370 {}
C {devices/lab_pin.sym} 1260 370 0 1 {name=l103 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1320 320 0 0 {name=WD1B model=cparasitic C=5f spiceprefix=X}
N 1320 290 1320 270 {}
C {devices/lab_pin.sym} 1320 270 0 1 {name=l104 sig_type=std_logic lab=D1B}
N 1320 350 1320 370 {}
C {devices/lab_pin.sym} 1320 370 0 1 {name=l105 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1380 320 0 0 {name=WD2 model=cparasitic C=5f spiceprefix=X}
N 1380 290 1380 270 {}
C {devices/lab_pin.sym} 1380 270 0 1 {name=l106 sig_type=std_logic lab=D2}
N 1380 350 1380 370 {}
C {devices/lab_pin.sym} 1380 370 0 1 {name=l107 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1440 320 0 0 {name=WD2B model=cparasitic C=5f spiceprefix=X}
N 1440 290 1440 270 {}
C {devices/lab_pin.sym} 1440 270 0 1 {name=l108 sig_type=std_logic lab=D2B}
N 1440 350 1440 370 {}
C {devices/lab_pin.sym} 1440 370 0 1 {name=l109 sig_type=std_logic lab=VSSA}
T {sense gates: each pad to SNS} 1600 -1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -860 0 0 {name=MPIN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 -860 0 1 {name=MNIN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1620 -890 1620 -920 {}
N 1620 -920 1680 -920 {}
N 1680 -920 1740 -920 {}
N 1740 -920 1740 -890 {}
N 1680 -920 1680 -940 {}
C {devices/lab_pin.sym} 1680 -940 0 1 {name=l110 sig_type=std_logic lab=SNS}
N 1620 -830 1620 -800 {}
N 1620 -800 1680 -800 {}
N 1680 -800 1740 -800 {}
N 1740 -800 1740 -830 {}
N 1680 -800 1680 -780 {}
C {devices/lab_pin.sym} 1680 -780 0 1 {name=l111 sig_type=std_logic lab=PAD1}
N 1620 -860 1650 -860 {}
C {devices/lab_pin.sym} 1650 -860 0 1 {name=l112 sig_type=std_logic lab=VDDA}
N 1740 -860 1710 -860 {}
C {devices/lab_pin.sym} 1710 -860 0 0 {name=l113 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1580 -860 0 0 {name=l114 sig_type=std_logic lab=G1B}
C {devices/lab_pin.sym} 1780 -860 0 1 {name=l115 sig_type=std_logic lab=G1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -860 0 0 {name=MPIN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 -860 0 1 {name=MNIN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2020 -890 2020 -920 {}
N 2020 -920 2080 -920 {}
N 2080 -920 2140 -920 {}
N 2140 -920 2140 -890 {}
N 2080 -920 2080 -940 {}
C {devices/lab_pin.sym} 2080 -940 0 1 {name=l116 sig_type=std_logic lab=SNS}
N 2020 -830 2020 -800 {}
N 2020 -800 2080 -800 {}
N 2080 -800 2140 -800 {}
N 2140 -800 2140 -830 {}
N 2080 -800 2080 -780 {}
C {devices/lab_pin.sym} 2080 -780 0 1 {name=l117 sig_type=std_logic lab=PAD2}
N 2020 -860 2050 -860 {}
C {devices/lab_pin.sym} 2050 -860 0 1 {name=l118 sig_type=std_logic lab=VDDA}
N 2140 -860 2110 -860 {}
C {devices/lab_pin.sym} 2110 -860 0 0 {name=l119 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1980 -860 0 0 {name=l120 sig_type=std_logic lab=G2B}
C {devices/lab_pin.sym} 2180 -860 0 1 {name=l121 sig_type=std_logic lab=G2}
T {1/0.13 pmos, as S_sink, which also conducts through the discharge: the closed gate's pmos has
its gate at VSSA under 0.8 to 1.05 V of SNS, and its gate tunnelling current leaves SNS in
proportion to its area (insel bench, SNS at 1.05 V: 10.7 pA at tt, 40.9 pA at ff, 60 C;
4/0.13 gave 44.5 and 170 pA). 4.7 kOhm at tt, 6.1 kOhm at ss, 0 C: with the pad's 8.5 pF in series
with SNS a time constant of about 20 ns; pad and SNS within 15 uV 0.21 to 0.38 us after the
DISTRIBUTION edge (insel bench, 7.0 pF) against its 2.36 us. The ramp's current through it
keeps the pad a little above SNS, a constant delay of about 0.3 clock (estimate) that the
offset trim takes. The 0.5/0.13 nmos passes 0 V in power-down.
Off: nmos gate at VSSA (Vgs -0.8 V), pmos gate at VDDA (Vsg -0.03 to -0.52 V); no dummies,
since the gates switch only while SNS is on VREFB} 1560 -740 0 0 0.18 0.18 {}
T {hold gates: a pad off SNS at VREFB} 1600 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -440 0 0 {name=MPH1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 -440 0 1 {name=MNH1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1620 -470 1620 -500 {}
N 1620 -500 1680 -500 {}
N 1680 -500 1740 -500 {}
N 1740 -500 1740 -470 {}
N 1680 -500 1680 -520 {}
C {devices/lab_pin.sym} 1680 -520 0 1 {name=l122 sig_type=std_logic lab=PAD1}
N 1620 -410 1620 -380 {}
N 1620 -380 1680 -380 {}
N 1680 -380 1740 -380 {}
N 1740 -380 1740 -410 {}
N 1680 -380 1680 -360 {}
C {devices/lab_pin.sym} 1680 -360 0 1 {name=l123 sig_type=std_logic lab=VREFB}
N 1620 -440 1650 -440 {}
C {devices/lab_pin.sym} 1650 -440 0 1 {name=l124 sig_type=std_logic lab=VDDA}
N 1740 -440 1710 -440 {}
C {devices/lab_pin.sym} 1710 -440 0 0 {name=l125 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1580 -440 0 0 {name=l126 sig_type=std_logic lab=H1B}
C {devices/lab_pin.sym} 1780 -440 0 1 {name=l127 sig_type=std_logic lab=H1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -440 0 0 {name=MPH2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 -440 0 1 {name=MNH2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2020 -470 2020 -500 {}
N 2020 -500 2080 -500 {}
N 2080 -500 2140 -500 {}
N 2140 -500 2140 -470 {}
N 2080 -500 2080 -520 {}
C {devices/lab_pin.sym} 2080 -520 0 1 {name=l128 sig_type=std_logic lab=PAD2}
N 2020 -410 2020 -380 {}
N 2020 -380 2080 -380 {}
N 2080 -380 2140 -380 {}
N 2140 -380 2140 -410 {}
N 2080 -380 2080 -360 {}
C {devices/lab_pin.sym} 2080 -360 0 1 {name=l129 sig_type=std_logic lab=VREFB}
N 2020 -440 2050 -440 {}
C {devices/lab_pin.sym} 2050 -440 0 1 {name=l130 sig_type=std_logic lab=VDDA}
N 2140 -440 2110 -440 {}
C {devices/lab_pin.sym} 2110 -440 0 0 {name=l131 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1980 -440 0 0 {name=l132 sig_type=std_logic lab=H2B}
C {devices/lab_pin.sym} 2180 -440 0 1 {name=l133 sig_type=std_logic lab=H2}
T {only keep a still pad at VREFB, and their junctions hang on SNS through
the closed sense gate: small} 1560 -330 0 0 0.18 0.18 {}
T {drive mux: the bus from sw to the selected drive plate} 1600 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -80 0 0 {name=MPD1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 -80 0 1 {name=MND1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1620 -110 1620 -140 {}
N 1620 -140 1680 -140 {}
N 1680 -140 1740 -140 {}
N 1740 -140 1740 -110 {}
N 1680 -140 1680 -160 {}
C {devices/lab_pin.sym} 1680 -160 0 1 {name=l134 sig_type=std_logic lab=DRVB}
N 1620 -50 1620 -20 {}
N 1620 -20 1680 -20 {}
N 1680 -20 1740 -20 {}
N 1740 -20 1740 -50 {}
N 1680 -20 1680 0 {}
C {devices/lab_pin.sym} 1680 0 0 1 {name=l135 sig_type=std_logic lab=DRV1}
N 1620 -80 1650 -80 {}
C {devices/lab_pin.sym} 1650 -80 0 1 {name=l136 sig_type=std_logic lab=VDDA}
N 1740 -80 1710 -80 {}
C {devices/lab_pin.sym} 1710 -80 0 0 {name=l137 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1580 -80 0 0 {name=l138 sig_type=std_logic lab=D1B}
C {devices/lab_pin.sym} 1780 -80 0 1 {name=l139 sig_type=std_logic lab=D1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -80 0 0 {name=MPD2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 -80 0 1 {name=MND2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2020 -110 2020 -140 {}
N 2020 -140 2080 -140 {}
N 2080 -140 2140 -140 {}
N 2140 -140 2140 -110 {}
N 2080 -140 2080 -160 {}
C {devices/lab_pin.sym} 2080 -160 0 1 {name=l140 sig_type=std_logic lab=DRVB}
N 2020 -50 2020 -20 {}
N 2020 -20 2080 -20 {}
N 2080 -20 2140 -20 {}
N 2140 -20 2140 -50 {}
N 2080 -20 2080 0 {}
C {devices/lab_pin.sym} 2080 0 0 1 {name=l141 sig_type=std_logic lab=DRV2}
N 2020 -80 2050 -80 {}
C {devices/lab_pin.sym} 2050 -80 0 1 {name=l142 sig_type=std_logic lab=VDDA}
N 2140 -80 2110 -80 {}
C {devices/lab_pin.sym} 2110 -80 0 0 {name=l143 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1980 -80 0 0 {name=l144 sig_type=std_logic lab=D2B}
C {devices/lab_pin.sym} 2180 -80 0 1 {name=l145 sig_type=std_logic lab=D2}
T {as sw's drive TG (8/0.13 pmos, 4/0.13 nmos): about 8.5 pF of plate, sensor and pad
in a few ns in series with the driver; the buffer's settling, not this, sets the step} 1560 30 0 0 0.18 0.18 {}
T {drive plate not selected: held at VREFB} 1600 120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 240 0 0 {name=MPR1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 240 0 1 {name=MNR1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1620 210 1620 180 {}
N 1620 180 1680 180 {}
N 1680 180 1740 180 {}
N 1740 180 1740 210 {}
N 1680 180 1680 160 {}
C {devices/lab_pin.sym} 1680 160 0 1 {name=l146 sig_type=std_logic lab=DRV1}
N 1620 270 1620 300 {}
N 1620 300 1680 300 {}
N 1680 300 1740 300 {}
N 1740 300 1740 270 {}
N 1680 300 1680 320 {}
C {devices/lab_pin.sym} 1680 320 0 1 {name=l147 sig_type=std_logic lab=VREFB}
N 1620 240 1650 240 {}
C {devices/lab_pin.sym} 1650 240 0 1 {name=l148 sig_type=std_logic lab=VDDA}
N 1740 240 1710 240 {}
C {devices/lab_pin.sym} 1710 240 0 0 {name=l149 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1580 240 0 0 {name=l150 sig_type=std_logic lab=D2B}
C {devices/lab_pin.sym} 1780 240 0 1 {name=l151 sig_type=std_logic lab=D2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 240 0 0 {name=MPR2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 240 0 1 {name=MNR2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2020 210 2020 180 {}
N 2020 180 2080 180 {}
N 2080 180 2140 180 {}
N 2140 180 2140 210 {}
N 2080 180 2080 160 {}
C {devices/lab_pin.sym} 2080 160 0 1 {name=l152 sig_type=std_logic lab=DRV2}
N 2020 270 2020 300 {}
N 2020 300 2080 300 {}
N 2080 300 2140 300 {}
N 2140 300 2140 270 {}
N 2080 300 2080 320 {}
C {devices/lab_pin.sym} 2080 320 0 1 {name=l153 sig_type=std_logic lab=VREFB}
N 2020 240 2050 240 {}
C {devices/lab_pin.sym} 2050 240 0 1 {name=l154 sig_type=std_logic lab=VDDA}
N 2140 240 2110 240 {}
C {devices/lab_pin.sym} 2110 240 0 0 {name=l155 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1980 240 0 0 {name=l156 sig_type=std_logic lab=D1B}
C {devices/lab_pin.sym} 2180 240 0 1 {name=l157 sig_type=std_logic lab=D1}
T {hold a plate whose sense pad is also held, so no current flows: 2/0.13 and 1/0.13} 1560 350 0 0 0.18 0.18 {}
T {power-down (SEL, HOLD, BOTR low): pad 1 on SNS, pad 2 and its drive plate at VREFB} 1560 420 0 0 0.2 0.2 {}
