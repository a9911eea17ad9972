v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -290 20 -270 {}
N 20 -290 140 -290 {}
N 140 -290 140 -230 {}
N 20 -310 20 -290 {}
N 20 -210 20 -190 {}
N 20 -130 20 -90 {}
N 20 -90 20 -50 {}
N 140 -170 140 -90 {}
N 20 -90 140 -90 {}
N 140 -90 240 -90 {}
N 20 -50 140 -50 {}
N 20 10 20 30 {}
N 20 30 20 50 {}
N 140 10 140 30 {}
N 20 30 140 30 {}
N 20 110 20 130 {}
N -40 -240 -20 -240 {}
N -40 -240 -40 -180 {}
N -40 -180 -40 -20 {}
N -40 -20 -20 -20 {}
N -60 -160 -20 -160 {}
N -60 -160 -60 -60 {}
N -60 -60 -60 40 {}
N -60 40 80 40 {}
N 80 -20 80 40 {}
N 80 -20 100 -20 {}
N 80 -200 100 -200 {}
N -120 -180 -40 -180 {}
N -120 -60 -60 -60 {}
N -120 80 -20 80 {}
N 20 -240 50 -240 {}
N 20 -160 50 -160 {}
N 140 -200 170 -200 {}
N 20 -20 50 -20 {}
N 140 -20 170 -20 {}
N 20 80 50 80 {}
C {devices/iopin.sym} -300 -460 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -300 -430 0 0 {name=p2 lab=VSSA}
C {devices/ipin.sym} -300 -390 0 0 {name=p3 lab=A1}
C {devices/ipin.sym} -300 -360 0 0 {name=p4 lab=A2}
C {devices/ipin.sym} -300 -330 0 0 {name=p5 lab=B}
C {devices/opin.sym} -300 -300 0 0 {name=p6 lab=Y}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -240 0 0 {name=MPA1 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -160 0 0 {name=MPA2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -200 0 0 {name=MPB l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -310 0 1 {name=l1 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -20 0 0 {name=MNA1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -20 0 0 {name=MNA2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=MNB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 240 -90 0 1 {name=l2 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 20 130 0 1 {name=l3 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l4 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} -120 -180 0 0 {name=l5 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} -120 -60 0 0 {name=l6 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} -120 80 0 0 {name=l7 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 50 -240 0 1 {name=l8 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 50 -160 0 1 {name=l9 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 170 -200 0 1 {name=l10 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 50 -20 0 1 {name=l11 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 170 -20 0 1 {name=l12 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 50 80 0 1 {name=l13 sig_type=std_logic lab=VSSA}
T {pmos 0.15/0.5: long, a quarter of the off current at 0.13} 350 -540 0 0 0.2 0.2 {}
T {nmos 0.15/0.13: minimum, longer leaks more} 350 -520 0 0 0.2 0.2 {}
T {static trim pins: speed does not matter} 350 -500 0 0 0.2 0.2 {}
