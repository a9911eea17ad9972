v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -400 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -300 -360 0 0 {name=p2 lab=VSSA}
C {devices/iopin.sym} -300 -320 0 0 {name=p3 lab=VDDD}
C {devices/iopin.sym} -300 -280 0 0 {name=p4 lab=VSSD}
C {devices/ipin.sym} -300 -240 0 0 {name=p5 lab=IN}
C {devices/opin.sym} -300 -200 0 0 {name=p6 lab=OUT}
C {devices/opin.sym} -300 -160 0 0 {name=p7 lab=OUTB}
T {input inverter on the digital supply} 0 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=MPI l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l8 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l9 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l10 sig_type=std_logic lab=INB}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l11 sig_type=std_logic lab=VDDD}
T {small: drives two gates} 80 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=MNI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l12 sig_type=std_logic lab=INB}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l13 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l14 sig_type=std_logic lab=VSSD}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l15 sig_type=std_logic lab=VSSD}
T {cross-coupled pair on VDDA} 300 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -300 0 0 {name=MN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l16 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l17 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l18 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l19 sig_type=std_logic lab=VSSA}
T {overpowers the weak pull-up at 0.24 V less drive} 380 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -300 0 0 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l20 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l21 sig_type=std_logic lab=INB}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l22 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l23 sig_type=std_logic lab=VSSA}
T {same as MN1} 680 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -450 0 0 {name=MP1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -480 0 1 {name=l24 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 280 -450 0 0 {name=l25 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 320 -420 0 1 {name=l26 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 320 -450 0 1 {name=l27 sig_type=std_logic lab=VDDA}
T {weak and long} 380 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -450 0 0 {name=MP2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -480 0 1 {name=l28 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 580 -450 0 0 {name=l29 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 620 -420 0 1 {name=l30 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 620 -450 0 1 {name=l31 sig_type=std_logic lab=VDDA}
T {same as MP1} 680 -460 0 0 0.2 0.2 {}
T {output inverters, equal loads on both sides} 900 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -500 0 0 {name=MPO l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -530 0 1 {name=l32 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 880 -500 0 0 {name=l33 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 920 -470 0 1 {name=l34 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 920 -500 0 1 {name=l35 sig_type=std_logic lab=VDDA}
T {drives a few gates and 40 fF} 980 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -400 0 0 {name=MNO l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -430 0 1 {name=l36 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l37 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 920 -370 0 1 {name=l38 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 920 -400 0 1 {name=l39 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -500 0 0 {name=MPOB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -530 0 1 {name=l40 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1180 -500 0 0 {name=l41 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1220 -470 0 1 {name=l42 sig_type=std_logic lab=OUTB}
C {devices/lab_pin.sym} 1220 -500 0 1 {name=l43 sig_type=std_logic lab=VDDA}
T {mirror of the other side} 1280 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -400 0 0 {name=MNOB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -430 0 1 {name=l44 sig_type=std_logic lab=OUTB}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l45 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1220 -370 0 1 {name=l46 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1220 -400 0 1 {name=l47 sig_type=std_logic lab=VSSA}
