v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -260 20 -230 {}
N 20 -260 140 -260 {}
N 140 -260 140 -230 {}
N 20 -280 20 -260 {}
N 20 -170 20 -150 {}
N 20 -150 20 -130 {}
N 140 -170 140 -150 {}
N 20 -150 140 -150 {}
N 140 -150 220 -150 {}
N 20 -70 20 -50 {}
N 20 10 20 30 {}
N -40 -200 -20 -200 {}
N -40 -200 -40 -150 {}
N -40 -150 -40 -100 {}
N -40 -100 -20 -100 {}
N 80 -200 100 -200 {}
N 80 -300 80 -200 {}
N -60 -300 80 -300 {}
N -60 -300 -60 -60 {}
N -60 -60 -60 -20 {}
N -60 -20 -20 -20 {}
N -80 -150 -40 -150 {}
N -100 -60 -60 -60 {}
N 20 -200 50 -200 {}
N 140 -200 170 -200 {}
N 20 -100 50 -100 {}
N 20 -20 50 -20 {}
C {devices/iopin.sym} -300 -420 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -300 -390 0 0 {name=p2 lab=VSSA}
C {devices/ipin.sym} -300 -350 0 0 {name=p3 lab=A}
C {devices/ipin.sym} -300 -320 0 0 {name=p4 lab=B}
C {devices/opin.sym} -300 -290 0 0 {name=p5 lab=Y}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPA l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -200 0 0 {name=MPB l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l1 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MNA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -20 0 0 {name=MNB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -150 0 1 {name=l2 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} -80 -150 0 0 {name=l4 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} -100 -60 0 0 {name=l5 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 50 -200 0 1 {name=l6 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 170 -200 0 1 {name=l7 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 50 -100 0 1 {name=l8 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 50 -20 0 1 {name=l9 sig_type=std_logic lab=VSSA}
T {pmos 0.15/0.5: long, a quarter of the off current at 0.13} 300 -500 0 0 0.2 0.2 {}
T {nmos 0.15/0.13: minimum, longer leaks more} 300 -480 0 0 0.2 0.2 {}
T {static trim pins: speed does not matter} 300 -460 0 0 0.2 0.2 {}
