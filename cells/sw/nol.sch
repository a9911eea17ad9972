v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input inverter} -300 -700 0 0 0.3 0.3 {}
T {cross-coupled nors} 40 -700 0 0 0.3 0.3 {}
T {buffers} 400 -700 0 0 0.3 0.3 {}
N -400 -600 700 -600 {}
C {devices/iopin.sym} -400 -600 0 1 {name=p1 lab=VDDA}
N -180 -40 700 -40 {}
C {devices/lab_pin.sym} 700 -40 0 1 {name=l1 sig_type=std_logic lab=VSSA}
N -100 40 700 40 {}
C {devices/lab_pin.sym} 700 40 0 1 {name=l2 sig_type=std_logic lab=VDDA}
N -400 600 700 600 {}
C {devices/iopin.sym} -400 600 0 1 {name=p2 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -570 0 0 {name=MPI l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -180 -570 -180 -600 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -70 0 0 {name=MNI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -180 -70 -180 -40 {}
N -220 -570 -220 300 {}
N -340 -300 -220 -300 {}
C {devices/ipin.sym} -340 -300 0 0 {name=p3 lab=IN}
N -180 -540 -180 -100 {}
T {small: two
nor inputs} -170 -460 0 0 0.25 0.25 {}
N 40 -570 40 -70 {}
N 40 -570 80 -570 {}
N 40 -70 80 -70 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -570 0 0 {name=MPA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 120 -570 120 -600 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -480 0 0 {name=MPA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 80 -480 0 0 {name=l3 sig_type=std_logic lab=B}
N 120 -480 190 -480 {}
C {devices/lab_pin.sym} 190 -480 0 1 {name=l4 sig_type=std_logic lab=VDDA}
N 120 -540 120 -510 {}
N 120 -450 120 -100 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -70 0 0 {name=MNA1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 120 -70 120 -40 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -70 0 1 {name=MNA2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l5 sig_type=std_logic lab=B}
N 280 -70 280 -40 {}
N 280 -100 280 -160 {}
N 280 -160 120 -160 {}
N 120 -320 380 -320 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -570 0 0 {name=MPOA1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 420 -570 420 -600 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -70 0 0 {name=MNOA1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 420 -70 420 -40 {}
N 380 -570 380 -70 {}
N 420 -540 420 -100 {}
N 420 -320 580 -320 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -570 0 0 {name=MPOA2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 620 -570 620 -600 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -70 0 0 {name=MNOA2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 620 -70 620 -40 {}
N 580 -570 580 -70 {}
N 620 -540 620 -100 {}
N -180 -250 40 -250 {}
N 420 -220 500 -220 {}
C {devices/opin.sym} 500 -220 0 0 {name=p5 lab=AB}
N 620 -320 760 -320 {}
C {devices/opin.sym} 760 -320 0 0 {name=p4 lab=A}
T {series pmos
twice the nmos} 250 -400 0 0 0.25 0.25 {}
T {small
pull-downs} 130 -190 0 0 0.25 0.25 {}
T {long: sets the gap,
a few ns} 430 -480 0 0 0.25 0.25 {}
T {drives switch
gates and 30 fF} 630 -500 0 0 0.25 0.25 {}
N 40 70 40 570 {}
N 40 70 80 70 {}
N 40 570 80 570 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 70 0 0 {name=MPB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 120 70 120 40 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 160 0 0 {name=MPB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 80 160 0 0 {name=l6 sig_type=std_logic lab=A}
N 120 160 190 160 {}
C {devices/lab_pin.sym} 190 160 0 1 {name=l7 sig_type=std_logic lab=VDDA}
N 120 100 120 130 {}
N 120 190 120 540 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 570 0 0 {name=MNB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 120 570 120 600 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 570 0 1 {name=MNB2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 1 {name=l8 sig_type=std_logic lab=A}
N 280 570 280 600 {}
N 280 540 280 480 {}
N 280 480 120 480 {}
N 120 320 380 320 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 70 0 0 {name=MPOB1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 420 70 420 40 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 570 0 0 {name=MNOB1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 420 570 420 600 {}
N 380 70 380 570 {}
N 420 100 420 540 {}
N 420 320 580 320 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 70 0 0 {name=MPOB2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 620 70 620 40 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 570 0 0 {name=MNOB2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 620 570 620 600 {}
N 580 70 580 570 {}
N 620 100 620 540 {}
N -220 300 40 300 {}
N 420 420 500 420 {}
C {devices/opin.sym} 500 420 0 0 {name=p7 lab=BB}
N 620 320 760 320 {}
C {devices/opin.sym} 760 320 0 0 {name=p6 lab=B}
T {as the A side; each nor waits for
the other side's output to fall} 130 660 0 0 0.25 0.25 {}
