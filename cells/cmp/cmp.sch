v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias} -800 -640 0 0 0.4 0.4 {}
T {first stage} -200 -640 0 0 0.4 0.4 {}
T {second stage} 440 -640 0 0 0.4 0.4 {}
T {output, low in pd} 1160 -640 0 0 0.4 0.4 {}
N -860 -520 1700 -520 {}
N -860 520 1700 520 {}
C {devices/iopin.sym} -860 -520 0 1 {name=p1 lab=VDDA}
C {devices/iopin.sym} -860 520 0 1 {name=p2 lab=VSSA}
C {devices/ipin.sym} -820 -60 0 0 {name=p7 lab=PD}
C {devices/ipin.sym} -820 0 0 0 {name=p8 lab=PDB}
C {sg13g2_pr/sg13_lv_pmos.sym} -720 -490 0 0 {name=MSW l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -740 -490 0 0 {name=l1 sig_type=std_logic lab=PD}
N -700 -490 -700 -520 {}
N -700 -460 -700 -400 {}
N -700 -400 1200 -400 {}
T {pd cut of VS,
8 mV drop} -840 -450 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} -640 -400 0 0 {name=l2 sig_type=std_logic lab=VS}
C {sg13g2_pr/sg13_lv_pmos.sym} -580 -370 0 0 {name=MPB l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -560 -370 -560 -400 {}
N -600 -370 -600 -320 {}
N -600 -320 -560 -320 {}
N -560 -340 -560 -200 {}
N -560 -200 -820 -200 {}
C {devices/iopin.sym} -820 -200 0 1 {name=p6 lab=IBIAS}
T {IBIAS diode; long,
leaves the sink headroom} -840 -300 0 0 0.25 0.25 {}
N -560 -300 -480 -300 {}
N -480 -300 -480 -370 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -460 -370 0 0 {name=MPM l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -440 -370 -440 -400 {}
N -440 -340 -440 460 {}
T {quarter
of IBIAS} -430 -280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -460 490 0 0 {name=MNB l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -440 490 -440 520 {}
N -480 490 -480 440 {}
N -480 440 -440 440 {}
T {bias unit,
0.25 uA} -620 400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -280 490 0 1 {name=MNPD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -260 490 0 1 {name=l3 sig_type=std_logic lab=PD}
N -300 490 -300 520 {}
N -300 460 -300 420 {}
N -300 420 -440 420 {}
T {tails off
in pd} -290 360 0 0 0.25 0.25 {}
N -440 300 -400 300 {}
C {devices/lab_pin.sym} -400 300 0 1 {name=l4 sig_type=std_logic lab=NB}
C {sg13g2_pr/rppd.sym} -140 -300 0 1 {name=R1 w=0.5u l=22u model=rppd body=VSSA spiceprefix=X b=9 m=1 value=115k}
C {sg13g2_pr/rppd.sym} 140 -300 0 0 {name=R2 w=0.5u l=22u model=rppd body=VSSA spiceprefix=X b=9 m=1 value=115k}
N -140 -400 -140 -330 {}
N 140 -400 140 -330 {}
T {0.3 V drop, low noise: a pmos load
lost the 0.8 V input at 1.08 V, ss, 0 C;
0.36 V left the pair in triode at 1.08 V, ff, 60 C} -380 -460 0 0 0.25 0.25 {}
N -140 -270 -140 90 {}
N 140 -270 140 90 {}
C {devices/lab_pin.sym} -140 -120 0 0 {name=l5 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 140 -120 0 1 {name=l6 sig_type=std_logic lab=X2}
C {sg13g2_pr/sg13_lv_nmos.sym} -40 -180 0 0 {name=MQ1 l=0.3u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -60 -180 0 0 {name=l9 sig_type=std_logic lab=INP}
N -20 -210 140 -210 {}
N -20 -150 -140 -150 {}
N -20 -180 40 -180 {}
C {devices/lab_pin.sym} 40 -180 0 1 {name=l10 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -60 0 1 {name=MQ2 l=0.3u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 60 -60 0 1 {name=l11 sig_type=std_logic lab=INN}
N 20 -90 -140 -90 {}
N 20 -30 140 -30 {}
N 20 -60 -40 -60 {}
C {devices/lab_pin.sym} -40 -60 0 0 {name=l12 sig_type=std_logic lab=VSSA}
T {clamp: past 0.1 V of overdrive X2 feeds X1, so M1
stays out of triode and its gate current low;
drain on X2, as a tail drain leaked into INP} -380 -580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 0 0 1 {name=MC1 l=2u w=150u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
N -220 0 -140 0 {}
N -260 -30 -260 60 {}
C {devices/lab_pin.sym} -260 60 0 0 {name=l13 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=MC2 l=2u w=150u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
N 220 0 140 0 {}
N 260 -30 260 60 {}
C {devices/lab_pin.sym} 260 60 0 1 {name=l14 sig_type=std_logic lab=VSSA}
T {gate caps: rc pole 0.5 MHz,
no wider than the ramp needs;
2 um fingers, whose channels
add little gate noise} -400 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 120 0 0 {name=M1 l=0.7u w=60u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 120 0 1 {name=M2 l=0.7u w=60u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
N -140 120 140 120 {}
C {devices/lab_pin.sym} 0 120 0 0 {name=l15 sig_type=std_logic lab=VSSA}
N -360 120 -180 120 {}
C {devices/ipin.sym} -360 120 0 0 {name=p3 lab=INP}
N 180 120 360 120 {}
C {devices/ipin.sym} 360 120 0 1 {name=p4 lab=INN}
T {pair 42 um2: 0.8 mV sigma; short l,
as its gate current grows with l squared} -400 260 0 0 0.25 0.25 {}
N -140 150 -140 180 {}
N 140 150 140 180 {}
N -140 180 140 180 {}
N 0 180 0 460 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 490 0 0 {name=M0 l=4u w=1u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -40 490 0 0 {name=l18 sig_type=std_logic lab=NB}
N 0 490 0 520 {}
T {tail, 16 units: 5 uA;
less noise at the same drop} 20 360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -370 0 1 {name=PBM l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 440 -370 440 -400 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -370 0 0 {name=PB l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 560 -370 560 -400 {}
N 480 -370 520 -370 {}
N 520 -370 520 -320 {}
N 520 -320 560 -320 {}
N 560 -340 560 130 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -370 0 1 {name=PA l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 760 -370 760 -400 {}
N 800 -370 800 -320 {}
N 800 -320 760 -320 {}
N 760 -340 760 130 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -370 0 0 {name=PAM l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 880 -370 880 -400 {}
N 800 -370 840 -370 {}
T {diode loads: fast pole;
mirrors 1:2 to Y and C} 460 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 160 0 0 {name=MB l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 160 0 0 {name=l19 sig_type=std_logic lab=X1}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 160 0 1 {name=MA l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 160 0 1 {name=l20 sig_type=std_logic lab=X2}
N 560 160 760 160 {}
C {devices/lab_pin.sym} 680 160 0 0 {name=l21 sig_type=std_logic lab=VSSA}
T {32 um2: offset over
the first gain small} 580 30 0 0 0.25 0.25 {}
N 560 190 560 220 {}
N 760 190 760 220 {}
N 560 220 760 220 {}
N 630 220 630 460 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 610 490 0 0 {name=M7 l=4u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 590 490 0 0 {name=l22 sig_type=std_logic lab=NB}
N 630 490 630 520 {}
T {tail 0.5 uA} 540 560 0 0 0.25 0.25 {}
N 440 -340 440 460 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 490 0 1 {name=NC l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 440 490 440 520 {}
N 480 490 480 420 {}
N 480 420 440 420 {}
N 480 420 840 420 {}
N 840 420 840 490 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 490 0 0 {name=NCM l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 880 490 880 520 {}
T {mirror 16 um2:
offset over the
first gain small} 300 400 0 0 0.25 0.25 {}
N 880 -340 880 460 {}
C {devices/lab_pin.sym} 880 -200 0 1 {name=l23 sig_type=std_logic lab=Y}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 330 0 1 {name=MYC l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 300 820 280 {}
N 820 280 880 280 {}
N 860 330 860 280 {}
N 820 360 820 420 {}
N 820 330 750 330 {}
C {devices/lab_pin.sym} 750 330 0 0 {name=l24 sig_type=std_logic lab=VSSA}
T {clamps Y near balance:
quick, even recovery} 900 230 0 0 0.25 0.25 {}
N 880 380 1160 380 {}
N 1160 380 1160 490 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 490 0 1 {name=MNY l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 490 0 1 {name=l26 sig_type=std_logic lab=PD}
N 1060 490 1060 520 {}
N 1060 460 1060 380 {}
T {Y low in pd} 940 560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 -370 0 0 {name=P3 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1160 -370 0 0 {name=l27 sig_type=std_logic lab=IBIAS}
N 1200 -370 1200 -400 {}
N 1200 -340 1200 460 {}
T {quarter of IBIAS} 1210 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 490 0 0 {name=N3 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1200 490 1200 520 {}
T {NC's current density: trips
where the second stage
balances, no built-in offset} 1210 250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 490 0 1 {name=MNZ l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1360 490 0 1 {name=l28 sig_type=std_logic lab=PD}
N 1320 490 1320 520 {}
N 1320 460 1320 420 {}
N 1320 420 1200 420 {}
N 1200 -100 1440 -100 {}
N 1440 -200 1440 490 {}
C {devices/lab_pin.sym} 1200 -160 0 0 {name=l29 sig_type=std_logic lab=Z}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 -490 0 0 {name=PO1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1440 -490 0 0 {name=l30 sig_type=std_logic lab=PD}
N 1480 -490 1480 -520 {}
N 1480 -460 1480 -230 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 -200 0 0 {name=PO2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1480 -200 1550 -200 {}
C {devices/lab_pin.sym} 1550 -200 0 1 {name=l31 sig_type=std_logic lab=VDDA}
N 1480 -170 1480 460 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 490 0 0 {name=NO1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1480 490 1480 520 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 490 0 1 {name=NO2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1680 490 0 1 {name=l32 sig_type=std_logic lab=PD}
N 1640 490 1640 520 {}
N 1640 460 1640 420 {}
N 1640 420 1480 420 {}
T {nor of Z and PD,
minimum size} 1500 -360 0 0 0.25 0.25 {}
N 1480 0 1700 0 {}
C {devices/opin.sym} 1700 0 0 0 {name=p5 lab=OUT}
