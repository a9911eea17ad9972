v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -960 80 -960 {}
N 80 -960 80 -870 {}
N 80 -870 80 -760 {}
N 80 -760 80 -670 {}
N 0 -1000 120 -1000 {}
N 120 -1000 120 -850 {}
N 120 -850 120 -650 {}
N 0 -540 80 -540 {}
N 80 -540 80 -470 {}
N 80 -470 80 -360 {}
N 80 -360 80 -270 {}
N 0 -580 120 -580 {}
N 120 -580 120 -450 {}
N 120 -450 120 -250 {}
N 80 -870 200 -870 {}
N 120 -850 200 -850 {}
N 80 -760 200 -760 {}
N 80 -670 200 -670 {}
N 120 -650 200 -650 {}
N 80 -470 200 -470 {}
N 120 -450 200 -450 {}
N 80 -360 200 -360 {}
N 80 -270 200 -270 {}
N 120 -250 200 -250 {}
N 280 -460 320 -460 {}
N 280 -360 320 -360 {}
N 280 -260 320 -260 {}
N 280 -860 360 -860 {}
N 360 -910 360 -860 {}
N 360 -860 360 -800 {}
N 360 -800 360 -720 {}
N 280 -760 400 -760 {}
N 400 -760 400 -680 {}
N 400 -680 400 -600 {}
N 400 -600 400 -520 {}
N 280 -660 440 -660 {}
N 440 -660 440 -480 {}
N 440 -480 440 -400 {}
N 440 -400 440 -310 {}
N 480 -930 480 -890 {bus=true}
N 480 -890 480 -700 {bus=true}
N 480 -700 480 -500 {bus=true}
N 480 -500 480 -290 {bus=true}
N 360 -910 520 -910 {}
N 480 -890 520 -890 {bus=true}
N 600 -900 660 -900 {bus=true}
N 360 -800 520 -800 {}
N 600 -800 660 -800 {}
N 360 -720 520 -720 {}
N 480 -700 520 -700 {bus=true}
N 400 -680 520 -680 {}
N 600 -700 660 -700 {bus=true}
N 400 -600 520 -600 {}
N 600 -600 660 -600 {}
N 400 -520 520 -520 {}
N 480 -500 520 -500 {bus=true}
N 440 -480 520 -480 {}
N 600 -500 660 -500 {bus=true}
N 440 -400 520 -400 {}
N 600 -400 660 -400 {}
N 440 -310 520 -310 {}
N 480 -290 520 -290 {bus=true}
N 600 -300 660 -300 {bus=true}
N 1140 -1100 1540 -1100 {}
N 1540 -1100 1940 -1100 {}
N 1940 -1100 2340 -1100 {}
N 2340 -1100 2740 -1100 {}
N 2740 -1100 3140 -1100 {}
N 3140 -1100 3540 -1100 {}
N 3540 -1100 3860 -1100 {}
N 3860 -1100 4000 -1100 {}
N 4000 -1100 4060 -1100 {}
N 940 -800 1000 -800 {}
N 1000 -800 1400 -800 {}
N 1400 -800 1800 -800 {}
N 1800 -800 2200 -800 {}
N 2200 -800 2600 -800 {}
N 2600 -800 3000 -800 {}
N 3000 -800 3400 -800 {}
N 3400 -800 3700 -800 {}
N 940 -400 1000 -400 {}
N 1000 -400 1400 -400 {}
N 1400 -400 1800 -400 {}
N 1800 -400 2200 -400 {}
N 2200 -400 2600 -400 {}
N 2600 -400 3000 -400 {}
N 3000 -400 3400 -400 {}
N 3400 -400 3700 -400 {}
N 1000 -800 1000 -660 {}
N 1000 -540 1000 -400 {}
N 780 -620 820 -620 {bus=true}
N 820 -620 940 -620 {bus=true}
N 820 -560 820 -550 {}
N 920 -600 940 -600 {}
N 920 -580 940 -580 {}
N 1060 -600 1100 -600 {bus=true}
N 1100 -600 1140 -600 {bus=true}
N 1140 -630 1140 -600 {bus=true}
N 1140 -1100 1140 -690 {}
N 1100 -540 1100 -530 {}
N 1400 -800 1400 -660 {}
N 1400 -540 1400 -400 {}
N 1300 -620 1340 -620 {}
N 1320 -600 1340 -600 {}
N 1320 -580 1340 -580 {}
N 1460 -600 1500 -600 {}
N 1500 -600 1540 -600 {}
N 1540 -630 1540 -600 {}
N 1540 -1100 1540 -690 {}
N 1500 -540 1500 -530 {}
N 1800 -800 1800 -660 {}
N 1800 -540 1800 -400 {}
N 1700 -620 1740 -620 {}
N 1720 -600 1740 -600 {}
N 1720 -580 1740 -580 {}
N 1860 -600 1900 -600 {}
N 1900 -600 1940 -600 {}
N 1940 -630 1940 -600 {}
N 1940 -1100 1940 -690 {}
N 1900 -540 1900 -530 {}
N 2200 -800 2200 -660 {}
N 2200 -540 2200 -400 {}
N 2100 -620 2140 -620 {}
N 2120 -600 2140 -600 {}
N 2120 -580 2140 -580 {}
N 2260 -600 2300 -600 {}
N 2300 -600 2340 -600 {}
N 2340 -630 2340 -600 {}
N 2340 -1100 2340 -690 {}
N 2300 -540 2300 -530 {}
N 2600 -800 2600 -660 {}
N 2600 -540 2600 -400 {}
N 2500 -620 2540 -620 {}
N 2520 -600 2540 -600 {}
N 2520 -580 2540 -580 {}
N 2660 -600 2700 -600 {}
N 2700 -600 2740 -600 {}
N 2740 -630 2740 -600 {}
N 2740 -1100 2740 -690 {}
N 2700 -540 2700 -530 {}
N 3000 -800 3000 -660 {}
N 3000 -540 3000 -400 {}
N 2900 -620 2940 -620 {}
N 2920 -600 2940 -600 {}
N 2920 -580 2940 -580 {}
N 3060 -600 3100 -600 {}
N 3100 -600 3140 -600 {}
N 3140 -630 3140 -600 {}
N 3140 -1100 3140 -690 {}
N 3100 -540 3100 -530 {}
N 3400 -800 3400 -660 {}
N 3400 -540 3400 -400 {}
N 3300 -620 3340 -620 {}
N 3320 -600 3340 -600 {}
N 3320 -580 3340 -580 {}
N 3460 -600 3500 -600 {}
N 3500 -600 3540 -600 {}
N 3540 -630 3540 -600 {}
N 3540 -1100 3540 -690 {}
N 3500 -540 3500 -530 {}
N 3700 -800 3700 -730 {}
N 3700 -470 3700 -400 {}
N 3700 -670 3700 -600 {}
N 3700 -600 3700 -530 {}
N 3700 -600 3800 -600 {}
N 3800 -600 3860 -600 {}
N 3860 -630 3860 -600 {}
N 3860 -1100 3860 -690 {}
N 3620 -700 3660 -700 {}
N 3620 -500 3660 -500 {}
N 3700 -700 3730 -700 {}
N 3700 -500 3730 -500 {}
N 3800 -540 3800 -530 {}
N 4000 -1040 4000 -1030 {}
C {devices/iopin.sym} -400 -1300 0 0 {name=p1 lab=VDDA}
C {devices/ipin.sym} -400 -1140 0 0 {name=p2 lab=DN}
C {devices/ipin.sym} -400 -1100 0 0 {name=p3 lab=DPB}
C {devices/ipin.sym} -400 -1060 0 0 {name=p17 lab=DNR}
C {devices/ipin.sym} -400 -1020 0 0 {name=p18 lab=DPBR}
C {devices/ipin.sym} -400 -900 0 0 {name=p4 lab=OTRIM5}
C {devices/ipin.sym} -400 -860 0 0 {name=p5 lab=OTRIM4}
C {devices/ipin.sym} -400 -820 0 0 {name=p6 lab=OTRIM3}
C {devices/ipin.sym} -400 -780 0 0 {name=p7 lab=OTRIM2}
C {devices/ipin.sym} -400 -740 0 0 {name=p8 lab=OTRIM1}
C {devices/ipin.sym} -400 -700 0 0 {name=p9 lab=OTRIM0}
T {ports} -420 -1340 0 0 0.3 0.3 {}
T {OTRIM[9:6]: 15 thermometer elements of 64 units, element k on when OTRIM[9:6] >= k} 0 -1380 0 0 0.3 0.3 {}
T {OTRIM[5:0]: binary bits of 1 to 32 units; base 1167 units and bank 425 units, 1592 together; Cr at OTRIM 512 is 2104 units} 0 -1340 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 -960 0 0 {name=p10 lab=OTRIM9}
C {devices/ipin.sym} 0 -1000 0 0 {name=p11 lab=OTRIM8}
C {devices/ipin.sym} 0 -540 0 0 {name=p12 lab=OTRIM7}
C {devices/ipin.sym} 0 -580 0 0 {name=p13 lab=OTRIM6}
T {static decoder on VDDA} 160 -1060 0 0 0.3 0.3 {}
T {predecode} 180 -1020 0 0 0.2 0.2 {}
C {refarr/trim_nor2.sym} 240 -860 0 0 {name=xu1}
C {devices/lab_pin.sym} 240 -900 0 1 {name=l1 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 240 -820 0 1 {name=l2 sig_type=std_logic lab=VSSA}
C {refarr/trim_inv.sym} 240 -760 0 0 {name=xu2}
C {devices/lab_pin.sym} 240 -800 0 1 {name=l3 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 240 -720 0 1 {name=l4 sig_type=std_logic lab=VSSA}
C {refarr/trim_nand2.sym} 240 -660 0 0 {name=xu3}
C {devices/lab_pin.sym} 240 -700 0 1 {name=l5 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 240 -620 0 1 {name=l6 sig_type=std_logic lab=VSSA}
C {refarr/trim_nor2.sym} 240 -460 0 0 {name=xt1}
C {devices/lab_pin.sym} 240 -500 0 1 {name=l7 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 240 -420 0 1 {name=l8 sig_type=std_logic lab=VSSA}
C {refarr/trim_inv.sym} 240 -360 0 0 {name=xt2}
C {devices/lab_pin.sym} 240 -400 0 1 {name=l9 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 240 -320 0 1 {name=l10 sig_type=std_logic lab=VSSA}
C {refarr/trim_nand2.sym} 240 -260 0 0 {name=xt3}
C {devices/lab_pin.sym} 240 -300 0 1 {name=l11 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 240 -220 0 1 {name=l12 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 320 -460 0 1 {name=l13 sig_type=std_logic lab=TB[1]}
C {devices/lab_pin.sym} 320 -360 0 1 {name=l14 sig_type=std_logic lab=TB[2]}
C {devices/lab_pin.sym} 320 -260 0 1 {name=l15 sig_type=std_logic lab=TB[3]}
C {devices/lab_pin.sym} 480 -930 0 0 {name=l16 sig_type=std_logic lab=TB[3:1]}
C {devices/lab_pin.sym} 360 -910 0 0 {name=l17 sig_type=std_logic lab=U1B}
C {devices/lab_pin.sym} 400 -520 0 0 {name=l18 sig_type=std_logic lab=U2B}
C {devices/lab_pin.sym} 440 -310 0 0 {name=l19 sig_type=std_logic lab=U3B}
T {SEL[k] high when OTRIM[9:6] >= k} 520 -1020 0 0 0.2 0.2 {}
C {refarr/trim_nand2.sym} 560 -900 0 0 {name=xs[3:1]}
C {devices/lab_pin.sym} 560 -940 0 1 {name=l20 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 560 -860 0 1 {name=l21 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 660 -900 0 1 {name=l22 sig_type=std_logic lab=SEL[3:1]}
C {refarr/trim_inv.sym} 560 -800 0 0 {name=xs4}
C {devices/lab_pin.sym} 560 -840 0 1 {name=l23 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 560 -760 0 1 {name=l24 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 660 -800 0 1 {name=l25 sig_type=std_logic lab=SEL[4]}
C {refarr/trim_oai21.sym} 560 -700 0 0 {name=xs[7:5]}
C {devices/lab_pin.sym} 560 -740 0 1 {name=l26 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 560 -660 0 1 {name=l27 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 660 -700 0 1 {name=l28 sig_type=std_logic lab=SEL[7:5]}
C {refarr/trim_inv.sym} 560 -600 0 0 {name=xs8}
C {devices/lab_pin.sym} 560 -640 0 1 {name=l29 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 560 -560 0 1 {name=l30 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 660 -600 0 1 {name=l31 sig_type=std_logic lab=SEL[8]}
C {refarr/trim_oai21.sym} 560 -500 0 0 {name=xs[11:9]}
C {devices/lab_pin.sym} 560 -540 0 1 {name=l32 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 560 -460 0 1 {name=l33 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 660 -500 0 1 {name=l34 sig_type=std_logic lab=SEL[11:9]}
C {refarr/trim_inv.sym} 560 -400 0 0 {name=xs12}
C {devices/lab_pin.sym} 560 -440 0 1 {name=l35 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 560 -360 0 1 {name=l36 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 660 -400 0 1 {name=l37 sig_type=std_logic lab=SEL[12]}
C {refarr/trim_nor2.sym} 560 -300 0 0 {name=xs[15:13]}
C {devices/lab_pin.sym} 560 -340 0 1 {name=l38 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 560 -260 0 1 {name=l39 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 660 -300 0 1 {name=l40 sig_type=std_logic lab=SEL[15:13]}
T {nand: U1B, TB} 620 -930 0 0 0.2 0.2 {}
T {oai21: A1 U1B, A2 TB, B U2B} 620 -730 0 0 0.2 0.2 {}
T {oai21: A1 U2B, A2 TB, B U3B} 620 -530 0 0 0.2 0.2 {}
T {nor: U3B, TB} 620 -330 0 0 0.2 0.2 {}
C {devices/iopin.sym} 4060 -1100 0 0 {name=p14 lab=TOP}
C {devices/iopin.sym} 940 -800 0 1 {name=p15 lab=VREFB}
C {devices/iopin.sym} 940 -400 0 1 {name=p16 lab=VSSA}
T {top plates} 2000 -1140 0 0 0.3 0.3 {}
C {refarr/trim_driver.sym} 1000 -600 0 0 {name=xde[15:1]}
C {devices/lab_pin.sym} 780 -620 0 0 {name=l41 sig_type=std_logic lab=SEL[15:1]}
C {sg13g2_pr/cap_cpara.sym} 820 -590 0 0 {name=WS[15:1] model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 820 -550 0 1 {name=l42 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 920 -600 0 0 {name=l43 sig_type=std_logic lab=DPB}
C {devices/lab_pin.sym} 920 -580 0 0 {name=l44 sig_type=std_logic lab=DN}
C {sg13g2_pr/cap_cmim.sym} 1140 -660 0 0 {name=CE[15:1] model=cap_cmim w=1.5299763776e-04 l=6.0236224134e-07 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1100 -570 0 0 {name=WE[15:1] model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1100 -530 0 1 {name=l45 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1140 -600 0 1 {name=l46 sig_type=std_logic lab=BOTE[15:1]}
T {15 elements, 64 units each} 940 -1060 0 0 0.2 0.2 {}
T {decoder outputs, about 60 um each} 760 -520 0 0 0.15 0.15 {}
C {refarr/trim_driver.sym} 1400 -600 0 0 {name=xdb0}
C {devices/lab_pin.sym} 1300 -620 0 0 {name=l47 sig_type=std_logic lab=OTRIM0}
C {devices/lab_pin.sym} 1320 -600 0 0 {name=l48 sig_type=std_logic lab=DPB}
C {devices/lab_pin.sym} 1320 -580 0 0 {name=l49 sig_type=std_logic lab=DN}
C {sg13g2_pr/cap_cmim.sym} 1540 -660 0 0 {name=C0 model=cap_cmim w=1.2000000000e-06 l=1.2000000000e-06 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1500 -570 0 0 {name=W0 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1500 -530 0 1 {name=l50 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1540 -600 0 1 {name=l51 sig_type=std_logic lab=BOT0}
T {bit 0, 1 unit} 1360 -1060 0 0 0.2 0.2 {}
C {refarr/trim_driver.sym} 1800 -600 0 0 {name=xdb1}
C {devices/lab_pin.sym} 1700 -620 0 0 {name=l52 sig_type=std_logic lab=OTRIM1}
C {devices/lab_pin.sym} 1720 -600 0 0 {name=l53 sig_type=std_logic lab=DPB}
C {devices/lab_pin.sym} 1720 -580 0 0 {name=l54 sig_type=std_logic lab=DN}
C {sg13g2_pr/cap_cmim.sym} 1940 -660 0 0 {name=C1 model=cap_cmim w=4.0970562748e-06 l=7.0294372515e-07 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1900 -570 0 0 {name=W1 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1900 -530 0 1 {name=l55 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1940 -600 0 1 {name=l56 sig_type=std_logic lab=BOT1}
T {bit 1, 2 units} 1760 -1060 0 0 0.2 0.2 {}
C {refarr/trim_driver.sym} 2200 -600 0 0 {name=xdb2}
C {devices/lab_pin.sym} 2100 -620 0 0 {name=l57 sig_type=std_logic lab=OTRIM2}
C {devices/lab_pin.sym} 2120 -600 0 0 {name=l58 sig_type=std_logic lab=DPB}
C {devices/lab_pin.sym} 2120 -580 0 0 {name=l59 sig_type=std_logic lab=DN}
C {sg13g2_pr/cap_cmim.sym} 2340 -660 0 0 {name=C2 model=cap_cmim w=8.9569219382e-06 l=6.4307806183e-07 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2300 -570 0 0 {name=W2 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2300 -530 0 1 {name=l60 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 2340 -600 0 1 {name=l61 sig_type=std_logic lab=BOT2}
T {bit 2, 4 units} 2160 -1060 0 0 0.2 0.2 {}
C {refarr/trim_driver.sym} 2600 -600 0 0 {name=xdb3}
C {devices/lab_pin.sym} 2500 -620 0 0 {name=l62 sig_type=std_logic lab=OTRIM3}
C {devices/lab_pin.sym} 2520 -600 0 0 {name=l63 sig_type=std_logic lab=DPB}
C {devices/lab_pin.sym} 2520 -580 0 0 {name=l64 sig_type=std_logic lab=DN}
C {sg13g2_pr/cap_cmim.sym} 2740 -660 0 0 {name=C3 model=cap_cmim w=1.8579977728e-05 l=6.2002227174e-07 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2700 -570 0 0 {name=W3 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2700 -530 0 1 {name=l65 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 2740 -600 0 1 {name=l66 sig_type=std_logic lab=BOT3}
T {bit 3, 8 units} 2560 -1060 0 0 0.2 0.2 {}
C {refarr/trim_driver.sym} 3000 -600 0 0 {name=xdb4}
C {devices/lab_pin.sym} 2900 -620 0 0 {name=l67 sig_type=std_logic lab=OTRIM4}
C {devices/lab_pin.sym} 2920 -600 0 0 {name=l68 sig_type=std_logic lab=DPB}
C {devices/lab_pin.sym} 2920 -580 0 0 {name=l69 sig_type=std_logic lab=DN}
C {sg13g2_pr/cap_cmim.sym} 3140 -660 0 0 {name=C4 model=cap_cmim w=3.7790320062e-05 l=6.0967993820e-07 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 3100 -570 0 0 {name=W4 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 3100 -530 0 1 {name=l70 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 3140 -600 0 1 {name=l71 sig_type=std_logic lab=BOT4}
T {bit 4, 16 units} 2960 -1060 0 0 0.2 0.2 {}
C {refarr/trim_driver.sym} 3400 -600 0 0 {name=xdb5}
C {devices/lab_pin.sym} 3300 -620 0 0 {name=l72 sig_type=std_logic lab=OTRIM5}
C {devices/lab_pin.sym} 3320 -600 0 0 {name=l73 sig_type=std_logic lab=DPB}
C {devices/lab_pin.sym} 3320 -580 0 0 {name=l74 sig_type=std_logic lab=DN}
C {sg13g2_pr/cap_cmim.sym} 3540 -660 0 0 {name=C5 model=cap_cmim w=7.6195237795e-05 l=6.0476220474e-07 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 3500 -570 0 0 {name=W5 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 3500 -530 0 1 {name=l75 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 3540 -600 0 1 {name=l76 sig_type=std_logic lab=BOT5}
T {bit 5, 32 units} 3360 -1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3680 -700 0 0 {name=MPB l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3680 -500 0 0 {name=MNB l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3860 -660 0 0 {name=CB model=cap_cmim w=2.8001998714e-03 l=6.0012858980e-07 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -700 0 0 {name=l77 sig_type=std_logic lab=DPB}
C {devices/lab_pin.sym} 3620 -500 0 0 {name=l78 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 3730 -700 0 1 {name=l79 sig_type=std_logic lab=VREFB}
C {devices/lab_pin.sym} 3730 -500 0 1 {name=l80 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 3800 -570 0 0 {name=WB model=cparasitic C=75f spiceprefix=X}
C {devices/lab_pin.sym} 3800 -530 0 1 {name=l81 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 3860 -600 0 1 {name=l82 sig_type=std_logic lab=BOTB}
T {base, 1167 units} 3660 -1060 0 0 0.2 0.2 {}
T {pull-up 8/0.13: sized for 3.7 pF in 0.1 us,
kept for the 2.7 pF left} 3740 -740 0 0 0.15 0.15 {}
T {pull-down 4/0.13} 3740 -470 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 4000 -1070 0 0 {name=WT model=cparasitic C=150f spiceprefix=X}
C {devices/lab_pin.sym} 4000 -1030 0 1 {name=l83 sig_type=std_logic lab=VSSA}
T {top plates, 100 x 100 um grid} 4020 -1060 0 0 0.15 0.15 {}
T {Each cap_cmim stands for N unit cells of 1.2 x 1.2 um: w = 1.2 um (N + sqrt(N^2 - N)) and} 0 -200 0 0 0.25 0.25 {}
T {l = 1.2 um (N - sqrt(N^2 - N)) give the area and perimeter of N units, so its value holds at every} 0 -170 0 0 0.25 0.25 {}
T {cap corner and its mismatch is that of N separate units. The layout holds the N units.} 0 -140 0 0 0.25 0.25 {}
T {wire loads: bottoms 5 fF (base 75 fF, bank 30 fF), decoder outputs 5 fF, top plates 150 fF} 0 -100 0 0 0.25 0.25 {}
N 4300 -800 4300 -730 {}
N 4300 -470 4300 -400 {}
N 4300 -670 4300 -600 {}
N 4300 -600 4300 -530 {}
N 4300 -600 4400 -600 {}
N 4400 -600 4460 -600 {}
N 4460 -630 4460 -600 {}
N 4460 -760 4460 -690 {}
N 4220 -700 4260 -700 {}
N 4220 -500 4260 -500 {}
N 4300 -700 4330 -700 {}
N 4300 -500 4330 -500 {}
N 4400 -540 4400 -530 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4280 -700 0 0 {name=MPR l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4280 -500 0 0 {name=MNR l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4460 -660 0 0 {name=CR model=cap_cmim w=1.0193996466e-03 l=6.0035335701e-07 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 4300 -800 0 1 {name=l84 sig_type=std_logic lab=VREFB}
C {devices/lab_pin.sym} 4300 -400 0 1 {name=l85 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 4460 -760 0 1 {name=l86 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 4220 -700 0 0 {name=l87 sig_type=std_logic lab=DPBR}
C {devices/lab_pin.sym} 4220 -500 0 0 {name=l88 sig_type=std_logic lab=DNR}
C {devices/lab_pin.sym} 4330 -700 0 1 {name=l89 sig_type=std_logic lab=VREFB}
C {devices/lab_pin.sym} 4330 -500 0 1 {name=l90 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 4400 -570 0 0 {name=WR model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 4400 -530 0 1 {name=l91 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 4460 -600 0 1 {name=l92 sig_type=std_logic lab=BOTR}
T {reference bank CREF, 425 units (1.0 pF), carved from the base:
one instance; in a sensor conversion BOTR follows BOT, so
base and bank are today's base and Cr does not change} 4200 -1060 0 0 0.2 0.2 {}
T {pull-up 2/0.13: 1.0 pF in 0.1 us,
a quarter of the base's driver for a
quarter of its units} 4340 -740 0 0 0.15 0.15 {}
T {pull-down 1/0.13} 4340 -470 0 0 0.15 0.15 {}
