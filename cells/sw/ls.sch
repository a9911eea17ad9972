v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input inverter on VDDD} -380 -400 0 0 0.3 0.3 {}
T {latch on VDDA} 20 -400 0 0 0.3 0.3 {}
T {output inverters} 400 -400 0 0 0.3 0.3 {}
N -400 -300 -160 -300 {}
C {devices/iopin.sym} -400 -300 0 1 {name=p3 lab=VDDD}
N -400 300 -160 300 {}
C {devices/iopin.sym} -400 300 0 1 {name=p4 lab=VSSD}
N -60 -300 860 -300 {}
C {devices/iopin.sym} -60 -300 0 1 {name=p1 lab=VDDA}
N -60 300 860 300 {}
C {devices/iopin.sym} -60 300 0 1 {name=p2 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} -280 -270 0 0 {name=MPI l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -260 -270 -260 -300 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -280 270 0 0 {name=MNI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -260 270 -260 300 {}
N -300 -270 -300 270 {}
N -380 0 -300 0 {}
C {devices/ipin.sym} -380 0 0 0 {name=p5 lab=IN}
N -260 -240 -260 240 {}
T {small: drives
two gates} -250 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -270 0 1 {name=MP2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 60 -270 60 -300 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -270 0 0 {name=MP1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 260 -270 260 -300 {}
N 100 -270 100 -200 {}
N 100 -200 260 -200 {}
N 220 -270 220 -180 {}
N 220 -180 60 -180 {}
T {weak and long} 110 -370 0 0 0.25 0.25 {}
N 60 -240 60 240 {}
N 260 -240 260 240 {}
C {devices/lab_pin.sym} 60 -60 0 0 {name=l1 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 260 -60 0 1 {name=l2 sig_type=std_logic lab=XB}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 270 0 0 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 60 270 60 300 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 270 0 1 {name=MN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 260 270 260 300 {}
C {devices/lab_pin.sym} 300 270 0 1 {name=l3 sig_type=std_logic lab=IN}
N -260 200 20 200 {}
N 20 200 20 270 {}
T {1u: overpowers the weak
pull-up with 0.24 V less
gate drive} -40 80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -270 0 0 {name=MPO l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 460 -270 460 -300 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 270 0 0 {name=MNO l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 460 270 460 300 {}
N 420 -270 420 270 {}
N 260 0 420 0 {}
N 460 -240 460 240 {}
N 460 -100 560 -100 {}
C {devices/opin.sym} 560 -100 0 0 {name=p6 lab=OUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -270 0 0 {name=MPOB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 700 -270 700 -300 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 270 0 0 {name=MNOB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 700 270 700 300 {}
N 660 -270 660 270 {}
N 600 100 660 100 {}
C {devices/lab_pin.sym} 600 100 0 0 {name=l4 sig_type=std_logic lab=X}
N 700 -240 700 240 {}
N 700 0 800 0 {}
C {devices/opin.sym} 800 0 0 0 {name=p7 lab=OUTB}
T {each drives a few gates
and 40 fF; equal loads
on both sides} 480 120 0 0 0.25 0.25 {}
