v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP0 w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDDA}
T {bias diode, 1 uA; wide keeps pb high} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MS0 w=2u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 30 0 0 {name=l5 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l7 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=VDDA}
T {ibias cut; short, gate sees only pb} 260 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPU0 w=1u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 0 {name=l9 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l11 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=VDDA}
T {parks pmos gates at VDDA} 560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MP1 w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 30 0 0 {name=l13 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l15 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=VDDA}
T {MP0 copy: 1 uA, two MN0 units} 860 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN0 w=1u l=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 sig_type=std_logic lab=VSSA}
T {2 units at 1 uA: faster bias wake} 1160 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MPD0 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l21 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l23 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 sig_type=std_logic lab=VSSA}
T {nmos gates to VSSA in pd} 1460 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MN1 w=1u l=4u ng=1 m=18 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l25 sig_type=std_logic lab=tailm}
C {devices/lab_pin.sym} -20 300 0 0 {name=l26 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 20 330 0 0 {name=l27 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 20 300 0 0 {name=l28 sig_type=std_logic lab=VSSA}
T {tail, 18 units: 9 uA for pair gm} -40 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MST w=2u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 0 {name=l29 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 280 300 0 0 {name=l30 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 320 330 0 0 {name=l31 sig_type=std_logic lab=tailm}
C {devices/lab_pin.sym} 320 300 0 0 {name=l32 sig_type=std_logic lab=VSSA}
T {tail cut; stacks pd leakage} 260 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=M1 w=40u l=4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 0 {name=l33 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 580 300 0 0 {name=l34 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 620 330 0 0 {name=l35 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 620 300 0 0 {name=l36 sig_type=std_logic lab=VSSA}
T {pair: 160 um2, 1/f; weak inv. gm} 560 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=M2 w=40u l=4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 270 0 0 {name=l37 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 880 300 0 0 {name=l38 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 920 330 0 0 {name=l39 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 920 300 0 0 {name=l40 sig_type=std_logic lab=VSSA}
T {pair: 160 um2, 1/f; weak inv. gm} 860 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MS1 w=8u l=0.3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l41 sig_type=std_logic lab=vs1}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l42 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l43 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l44 sig_type=std_logic lab=VDDA}
T {stage 1 cut; drop matches MS2} 1160 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 300 0 0 {name=MP2 w=40u l=1u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l45 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l46 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l47 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l48 sig_type=std_logic lab=VDDA}
T {load: 40 um2, wide for low vsg} 1460 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MP3 w=40u l=1u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 0 {name=l49 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} -20 600 0 0 {name=l50 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 20 570 0 0 {name=l51 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 20 600 0 0 {name=l52 sig_type=std_logic lab=VDDA}
T {load: 40 um2, wide for low vsg} -40 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=MS2 w=14u l=0.3u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 630 0 0 {name=l53 sig_type=std_logic lab=vs2}
C {devices/lab_pin.sym} 280 600 0 0 {name=l54 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 320 570 0 0 {name=l55 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 320 600 0 0 {name=l56 sig_type=std_logic lab=VDDA}
T {stage 2 cut, same density as MS1} 260 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MP4 w=16u l=1u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 630 0 0 {name=l57 sig_type=std_logic lab=VREFB}
C {devices/lab_pin.sym} 580 600 0 0 {name=l58 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 620 570 0 0 {name=l59 sig_type=std_logic lab=vs2}
C {devices/lab_pin.sym} 620 600 0 0 {name=l60 sig_type=std_logic lab=VDDA}
T {8 uA at load vsg + RA drop: no sys. offset} 560 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=MN2 w=1u l=4u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 570 0 0 {name=l61 sig_type=std_logic lab=VREFB}
C {devices/lab_pin.sym} 880 600 0 0 {name=l62 sig_type=std_logic lab=nbo}
C {devices/lab_pin.sym} 920 630 0 0 {name=l63 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 920 600 0 0 {name=l64 sig_type=std_logic lab=VSSA}
T {output sink, 16 units: 8 uA, on R2} 860 650 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 600 0 0 {name=RF w=0.5e-6 l=7e-6 b=0 m=1 model=rhigh body=VSSA spiceprefix=X}
C {devices/lab_pin.sym} 1200 570 0 0 {name=l65 sig_type=std_logic lab=nb3}
C {devices/lab_pin.sym} 1200 630 0 0 {name=l66 sig_type=std_logic lab=nbo}
T {about 22 k: with MN3+R3, 250 k, filters nbo} 1160 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 600 0 0 {name=CF model=cap_cmim w=41e-6 l=41e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 570 0 0 {name=l67 sig_type=std_logic lab=nbo}
C {devices/lab_pin.sym} 1500 630 0 0 {name=l68 sig_type=std_logic lab=VSSA}
T {2.5 pF: 250 kHz corner, quick wake} 1460 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MPD1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l69 sig_type=std_logic lab=VREFB}
C {devices/lab_pin.sym} -20 900 0 0 {name=l70 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 20 930 0 0 {name=l71 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 20 900 0 0 {name=l72 sig_type=std_logic lab=VSSA}
T {pulls VREFB to VSSA in pd} -40 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 900 0 0 {name=MPU2 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 930 0 0 {name=l73 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 280 900 0 0 {name=l74 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 320 870 0 0 {name=l75 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 320 900 0 0 {name=l76 sig_type=std_logic lab=VDDA}
T {holds MP4 off until bias} 260 950 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 900 0 0 {name=RZ w=1e-6 l=56e-6 b=0 m=1 model=rppd body=VSSA spiceprefix=X}
C {devices/lab_pin.sym} 600 870 0 0 {name=l77 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 600 930 0 0 {name=l78 sig_type=std_logic lab=cz}
T {about 15 k: lhp zero for 14 pF, heavy-load pm} 560 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 900 0 0 {name=CC model=cap_cmim w=97e-6 l=97e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 870 0 0 {name=l79 sig_type=std_logic lab=cz}
C {devices/lab_pin.sym} 900 930 0 0 {name=l80 sig_type=std_logic lab=VREFB}
T {14 pF miller: ugf 1 MHz at 2x gm, kT/C noise} 860 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 900 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1200 870 0 0 {name=l81 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1200 930 0 0 {name=l82 sig_type=std_logic lab=VSSA}
T {est. 40 um metal2 to MP4} 1160 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 900 0 0 {name=CW2 model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 1500 870 0 0 {name=l83 sig_type=std_logic lab=VREFB}
C {devices/lab_pin.sym} 1500 930 0 0 {name=l84 sig_type=std_logic lab=VSSA}
T {est. mim bottom plate} 1460 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1200 0 0 {name=CW3 model=cparasitic C=15f spiceprefix=X}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l85 sig_type=std_logic lab=VREFB}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l86 sig_type=std_logic lab=VSSA}
T {est. 60 um metal3 output} -40 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 1200 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 300 1170 0 0 {name=l87 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 300 1230 0 0 {name=l88 sig_type=std_logic lab=VSSA}
T {est. 20 um metal2} 260 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 1200 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 600 1170 0 0 {name=l89 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 600 1230 0 0 {name=l90 sig_type=std_logic lab=VSSA}
T {est. 20 um metal2} 560 1250 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=VSSA}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=VREF}
C {devices/opin.sym} -300 120 0 0 {name=p4 lab=VREFB}
C {devices/ipin.sym} -300 160 0 0 {name=p5 lab=FB}
C {devices/ipin.sym} -300 200 0 0 {name=p6 lab=IBIAS}
C {devices/ipin.sym} -300 240 0 0 {name=p7 lab=PD}
C {devices/ipin.sym} -300 280 0 0 {name=p8 lab=PDB}
C {sg13g2_pr/rppd.sym} 900 1200 0 0 {name=RA w=1e-6 l=58e-6 b=0 m=1 model=rppd body=VSSA spiceprefix=X}
C {devices/lab_pin.sym} 900 1170 0 0 {name=l91 sig_type=std_logic lab=vs1}
C {devices/lab_pin.sym} 900 1230 0 0 {name=l92 sig_type=std_logic lab=sa}
T {about 15 k, 70 mV: cuts load 1/f and thermal} 860 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1200 0 0 {name=RB w=1e-6 l=58e-6 b=0 m=1 model=rppd body=VSSA spiceprefix=X}
C {devices/lab_pin.sym} 1200 1170 0 0 {name=l93 sig_type=std_logic lab=vs1}
C {devices/lab_pin.sym} 1200 1230 0 0 {name=l94 sig_type=std_logic lab=sb}
T {matches RA} 1160 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1200 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1500 1170 0 0 {name=l95 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 1500 1230 0 0 {name=l96 sig_type=std_logic lab=VSSA}
T {est. 20 um metal2} 1460 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1500 0 0 {name=CW7 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 0 1470 0 0 {name=l97 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 0 1530 0 0 {name=l98 sig_type=std_logic lab=VSSA}
T {est. 20 um metal2} -40 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 1500 0 0 {name=R2 w=1e-6 l=13.2e-6 b=9 m=8 model=rhigh body=VSSA spiceprefix=X}
C {devices/lab_pin.sym} 300 1470 0 0 {name=l99 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 300 1530 0 0 {name=l100 sig_type=std_logic lab=VSSA}
T {8 R3 units, 25 k, 0.2 V: sink and nbo noise /45} 260 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1500 0 0 {name=MP5 w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1530 0 0 {name=l101 sig_type=std_logic lab=nb3}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l102 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 620 1470 0 0 {name=l103 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 620 1500 0 0 {name=l104 sig_type=std_logic lab=VDDA}
T {MP0 copy: 1 uA for the sink bias} 560 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1500 0 0 {name=MN3 w=1u l=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1470 0 0 {name=l105 sig_type=std_logic lab=nb3}
C {devices/lab_pin.sym} 880 1500 0 0 {name=l106 sig_type=std_logic lab=nb3}
C {devices/lab_pin.sym} 920 1530 0 0 {name=l107 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 920 1500 0 0 {name=l108 sig_type=std_logic lab=VSSA}
T {2 MN2 units at 1 uA, same density} 860 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 1500 0 0 {name=R3 w=1e-6 l=13.2e-6 b=9 m=1 model=rhigh body=VSSA spiceprefix=X}
C {devices/lab_pin.sym} 1200 1470 0 0 {name=l109 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 1200 1530 0 0 {name=l110 sig_type=std_logic lab=VSSA}
T {about 200 k unit: 0.2 V, ratio to R2} 1160 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1500 0 0 {name=MPD3 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1470 0 0 {name=l111 sig_type=std_logic lab=nb3}
C {devices/lab_pin.sym} 1480 1500 0 0 {name=l112 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1520 1530 0 0 {name=l113 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1520 1500 0 0 {name=l114 sig_type=std_logic lab=VSSA}
T {sink gates to VSSA in pd} 1460 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1800 0 0 {name=CW8 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 0 1770 0 0 {name=l115 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 0 1830 0 0 {name=l116 sig_type=std_logic lab=VSSA}
T {est. 20 um metal2} -40 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 1800 0 0 {name=CW9 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 300 1770 0 0 {name=l117 sig_type=std_logic lab=nb3}
C {devices/lab_pin.sym} 300 1830 0 0 {name=l118 sig_type=std_logic lab=VSSA}
T {est. 20 um metal2} 260 1850 0 0 0.2 0.2 {}
