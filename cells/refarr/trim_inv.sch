v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -220 20 -190 {}
N 20 -30 20 0 {}
N 20 -130 20 -110 {}
N 20 -110 20 -90 {}
N 20 -110 100 -110 {}
N -40 -160 -20 -160 {}
N -40 -160 -40 -110 {}
N -40 -110 -40 -60 {}
N -40 -60 -20 -60 {}
N -80 -110 -40 -110 {}
N 20 -160 50 -160 {}
N 20 -60 50 -60 {}
C {devices/iopin.sym} -200 -320 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -200 -290 0 0 {name=p2 lab=VSSA}
C {devices/ipin.sym} -200 -250 0 0 {name=p3 lab=A}
C {devices/opin.sym} -200 -220 0 0 {name=p4 lab=Y}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -160 0 0 {name=MP l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 0 {name=MN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l1 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 20 0 0 1 {name=l2 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 100 -110 0 1 {name=l3 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} -80 -110 0 0 {name=l4 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 50 -160 0 1 {name=l5 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 50 -60 0 1 {name=l6 sig_type=std_logic lab=VSSA}
T {pmos 0.15/0.5: long, a quarter of the off current at 0.13} 150 -420 0 0 0.2 0.2 {}
T {nmos 0.15/0.13: minimum, longer leaks more} 150 -400 0 0 0.2 0.2 {}
T {static trim pins: speed does not matter} 150 -380 0 0 0.2 0.2 {}
