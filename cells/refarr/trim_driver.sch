v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -300 20 -270 {}
N 20 -300 240 -300 {}
N 240 -300 240 -270 {}
N 20 -320 20 -300 {}
N 20 -210 20 -170 {}
N 20 -170 20 -130 {}
N 240 -210 240 -170 {}
N 20 -170 240 -170 {}
N 240 -170 340 -170 {}
N 20 -70 20 -30 {}
N 20 30 20 60 {}
N 160 -240 200 -240 {}
N 160 -240 160 -200 {}
N -60 -200 160 -200 {}
N -60 -200 -60 -150 {}
N -60 -150 -60 -100 {}
N -60 -100 -20 -100 {}
N -100 -150 -60 -150 {}
N -100 -240 -20 -240 {}
N -100 0 -20 0 {}
N 20 -240 50 -240 {}
N 240 -240 270 -240 {}
N 20 -100 50 -100 {}
N 20 0 50 0 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VREFB}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=VSSA}
C {devices/ipin.sym} -400 -330 0 0 {name=p3 lab=SEL}
C {devices/ipin.sym} -400 -300 0 0 {name=p4 lab=DPB}
C {devices/ipin.sym} -400 -270 0 0 {name=p5 lab=DN}
C {devices/opin.sym} -400 -240 0 0 {name=p6 lab=BOT}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -240 0 0 {name=MPD l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -240 0 0 {name=MPO l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MNO l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MND l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -320 0 1 {name=l1 sig_type=std_logic lab=VREFB}
C {devices/lab_pin.sym} 340 -170 0 1 {name=l2 sig_type=std_logic lab=BOT}
C {devices/lab_pin.sym} 20 60 0 1 {name=l3 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} -100 -150 0 0 {name=l4 sig_type=std_logic lab=SEL}
C {devices/lab_pin.sym} -100 -240 0 0 {name=l5 sig_type=std_logic lab=DPB}
C {devices/lab_pin.sym} -100 0 0 0 {name=l6 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 50 -240 0 1 {name=l7 sig_type=std_logic lab=VREFB}
C {devices/lab_pin.sym} 270 -240 0 1 {name=l8 sig_type=std_logic lab=VREFB}
C {devices/lab_pin.sym} 50 -100 0 1 {name=l9 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 50 0 0 1 {name=l10 sig_type=std_logic lab=VSSA}
T {charge: DPB low, every bottom at VREFB} 400 -340 0 0 0.2 0.2 {}
T {unselected (SEL low): MPO holds the bottom at VREFB} 400 -320 0 0 0.2 0.2 {}
T {selected: VREFB to VSSA with DPB then DN} 400 -300 0 0 0.2 0.2 {}
T {pull-ups 1/0.13: settle 150 fF in a few ns} 380 -250 0 0 0.2 0.2 {}
T {bodies on VREFB (own well): full drive at 0.8 V} 380 -230 0 0 0.2 0.2 {}
T {0.5/0.13 stack: 1 ns on 150 fF} 130 -110 0 0 0.2 0.2 {}
T {narrow: SEL gate current from VDDA} 130 -90 0 0 0.2 0.2 {}
