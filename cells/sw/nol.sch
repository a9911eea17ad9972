v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -400 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -300 -360 0 0 {name=p2 lab=VSSA}
C {devices/ipin.sym} -300 -320 0 0 {name=p3 lab=IN}
C {devices/opin.sym} -300 -280 0 0 {name=p4 lab=A}
C {devices/opin.sym} -300 -240 0 0 {name=p5 lab=AB}
C {devices/opin.sym} -300 -200 0 0 {name=p6 lab=B}
C {devices/opin.sym} -300 -160 0 0 {name=p7 lab=BB}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=MPI l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l8 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l9 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l10 sig_type=std_logic lab=INB}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l11 sig_type=std_logic lab=VDDA}
T {small: two nor inputs} 80 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=MNI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l12 sig_type=std_logic lab=INB}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l13 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l14 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l15 sig_type=std_logic lab=VSSA}
T {cross-coupled nor pair waits for the other side's output} 300 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -500 0 0 {name=MPA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -530 0 1 {name=l16 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 280 -500 0 0 {name=l17 sig_type=std_logic lab=INB}
C {devices/lab_pin.sym} 320 -470 0 1 {name=l18 sig_type=std_logic lab=PA}
C {devices/lab_pin.sym} 320 -500 0 1 {name=l19 sig_type=std_logic lab=VDDA}
T {series pull-up} 380 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=MPA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l20 sig_type=std_logic lab=PA}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l21 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l22 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l23 sig_type=std_logic lab=VDDA}
T {twice the nmos: series pair} 380 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -280 0 0 {name=MNA1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -310 0 1 {name=l24 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 280 -280 0 0 {name=l25 sig_type=std_logic lab=INB}
C {devices/lab_pin.sym} 320 -250 0 1 {name=l26 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 320 -280 0 1 {name=l27 sig_type=std_logic lab=VSSA}
T {minimum-ish pull-down} 380 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -280 0 0 {name=MNA2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -310 0 1 {name=l28 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 480 -280 0 0 {name=l29 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 520 -250 0 1 {name=l30 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 520 -280 0 1 {name=l31 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -500 0 0 {name=MPB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -530 0 1 {name=l32 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 680 -500 0 0 {name=l33 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 720 -470 0 1 {name=l34 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 720 -500 0 1 {name=l35 sig_type=std_logic lab=VDDA}
T {as the A side} 780 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -400 0 0 {name=MPB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -430 0 1 {name=l36 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 680 -400 0 0 {name=l37 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 720 -370 0 1 {name=l38 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 720 -400 0 1 {name=l39 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -280 0 0 {name=MNB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -310 0 1 {name=l40 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 680 -280 0 0 {name=l41 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 720 -250 0 1 {name=l42 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 720 -280 0 1 {name=l43 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -280 0 0 {name=MNB2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -310 0 1 {name=l44 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 880 -280 0 0 {name=l45 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 920 -250 0 1 {name=l46 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 920 -280 0 1 {name=l47 sig_type=std_logic lab=VSSA}
T {output buffers; long first stage sets the gap, a few ns} 1100 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -500 0 0 {name=MPOA1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -530 0 1 {name=l48 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1080 -500 0 0 {name=l49 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 1120 -470 0 1 {name=l50 sig_type=std_logic lab=AB}
C {devices/lab_pin.sym} 1120 -500 0 1 {name=l51 sig_type=std_logic lab=VDDA}
T {long: adds delay} 1180 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -400 0 0 {name=MNOA1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -430 0 1 {name=l52 sig_type=std_logic lab=AB}
C {devices/lab_pin.sym} 1080 -400 0 0 {name=l53 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 1120 -370 0 1 {name=l54 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1120 -400 0 1 {name=l55 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -300 0 0 {name=MPOA2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -330 0 1 {name=l56 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1080 -300 0 0 {name=l57 sig_type=std_logic lab=AB}
C {devices/lab_pin.sym} 1120 -270 0 1 {name=l58 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1120 -300 0 1 {name=l59 sig_type=std_logic lab=VDDA}
T {drives switch gates and 30 fF} 1180 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -200 0 0 {name=MNOA2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -230 0 1 {name=l60 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1080 -200 0 0 {name=l61 sig_type=std_logic lab=AB}
C {devices/lab_pin.sym} 1120 -170 0 1 {name=l62 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1120 -200 0 1 {name=l63 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -500 0 0 {name=MPOB1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -530 0 1 {name=l64 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1380 -500 0 0 {name=l65 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1420 -470 0 1 {name=l66 sig_type=std_logic lab=BB}
C {devices/lab_pin.sym} 1420 -500 0 1 {name=l67 sig_type=std_logic lab=VDDA}
T {long: adds delay} 1480 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -400 0 0 {name=MNOB1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -430 0 1 {name=l68 sig_type=std_logic lab=BB}
C {devices/lab_pin.sym} 1380 -400 0 0 {name=l69 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1420 -370 0 1 {name=l70 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1420 -400 0 1 {name=l71 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -300 0 0 {name=MPOB2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -330 0 1 {name=l72 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l73 sig_type=std_logic lab=BB}
C {devices/lab_pin.sym} 1420 -270 0 1 {name=l74 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1420 -300 0 1 {name=l75 sig_type=std_logic lab=VDDA}
T {as the A side} 1480 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -200 0 0 {name=MNOB2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -230 0 1 {name=l76 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l77 sig_type=std_logic lab=BB}
C {devices/lab_pin.sym} 1420 -170 0 1 {name=l78 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1420 -200 0 1 {name=l79 sig_type=std_logic lab=VSSA}
