v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -300 20 -270 {}
N 20 -210 20 -190 {}
N 20 -130 20 -110 {}
N 20 -110 20 -90 {}
N 20 -110 140 -110 {}
N 140 -110 140 -90 {}
N 140 -110 220 -110 {}
N 20 -30 20 0 {}
N 20 0 140 0 {}
N 140 -30 140 0 {}
N 20 0 20 20 {}
N -40 -240 -20 -240 {}
N -40 -240 -40 -200 {}
N -40 -200 -40 -60 {}
N -40 -60 -20 -60 {}
N -60 -160 -20 -160 {}
N -60 -160 -60 -120 {}
N -60 -120 -60 -20 {}
N -60 -20 80 -20 {}
N 80 -60 80 -20 {}
N 80 -60 100 -60 {}
N -80 -200 -40 -200 {}
N -100 -120 -60 -120 {}
N 20 -240 50 -240 {}
N 20 -160 50 -160 {}
N 20 -60 50 -60 {}
N 140 -60 170 -60 {}
C {devices/iopin.sym} -300 -420 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -300 -390 0 0 {name=p2 lab=VSSA}
C {devices/ipin.sym} -300 -350 0 0 {name=p3 lab=A}
C {devices/ipin.sym} -300 -320 0 0 {name=p4 lab=B}
C {devices/opin.sym} -300 -290 0 0 {name=p5 lab=Y}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -240 0 0 {name=MPA l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -160 0 0 {name=MPB l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l1 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 0 {name=MNA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -60 0 0 {name=MNB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -110 0 1 {name=l2 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 20 20 0 1 {name=l3 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} -80 -200 0 0 {name=l4 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} -100 -120 0 0 {name=l5 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 50 -240 0 1 {name=l6 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 50 -160 0 1 {name=l7 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 50 -60 0 1 {name=l8 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 170 -60 0 1 {name=l9 sig_type=std_logic lab=VSSA}
T {pmos 0.15/0.5: long, a quarter of the off current at 0.13} 300 -500 0 0 0.2 0.2 {}
T {nmos 0.15/0.13: minimum, longer leaks more} 300 -480 0 0 0.2 0.2 {}
T {static trim pins: speed does not matter} 300 -460 0 0 0.2 0.2 {}
