v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {level shifters from the sequencer's supply} -300 -780 0 0 0.35 0.35 {}
T {break-before-make} 300 -400 0 0 0.35 0.35 {}
T {switches on VDDA} 1040 -420 0 0 0.35 0.35 {}
C {devices/iopin.sym} -560 -760 0 1 {name=p1 lab=VDDA}
C {devices/iopin.sym} -560 -720 0 1 {name=p2 lab=VSSA}
C {devices/iopin.sym} -560 -680 0 1 {name=p3 lab=VDDD}
C {devices/iopin.sym} -560 -640 0 1 {name=p4 lab=VSSD}
C {sw/ls.sym} 0 -640 0 0 {name=xlspd}
C {devices/lab_pin.sym} -100 -630 0 0 {name=l1 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -100 -610 0 0 {name=l2 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} -100 -590 0 0 {name=l3 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} -100 -570 0 0 {name=l4 sig_type=std_logic lab=VSSD}
N -300 -550 -100 -550 {}
C {devices/ipin.sym} -300 -550 0 0 {name=p9 lab=PD}
C {sw/ls.sym} 0 -460 0 0 {name=xlsref}
C {devices/lab_pin.sym} -100 -450 0 0 {name=l5 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -100 -430 0 0 {name=l6 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} -100 -410 0 0 {name=l7 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} -100 -390 0 0 {name=l8 sig_type=std_logic lab=VSSD}
N -300 -370 -100 -370 {}
C {devices/ipin.sym} -300 -370 0 0 {name=p10 lab=REF}
C {sw/ls.sym} 0 -280 0 0 {name=xlsdrv}
C {devices/lab_pin.sym} -100 -270 0 0 {name=l9 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -100 -250 0 0 {name=l10 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} -100 -230 0 0 {name=l11 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} -100 -210 0 0 {name=l12 sig_type=std_logic lab=VSSD}
N -300 -190 -100 -190 {}
C {devices/ipin.sym} -300 -190 0 0 {name=p11 lab=DRV}
C {sw/ls.sym} 0 -100 0 0 {name=xlsbot}
C {devices/lab_pin.sym} -100 -90 0 0 {name=l13 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -100 -70 0 0 {name=l14 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} -100 -50 0 0 {name=l15 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} -100 -30 0 0 {name=l16 sig_type=std_logic lab=VSSD}
N -300 -10 -100 -10 {}
C {devices/ipin.sym} -300 -10 0 0 {name=p12 lab=BOT}
C {sw/ls.sym} 0 80 0 0 {name=xlssink}
C {devices/lab_pin.sym} -100 90 0 0 {name=l17 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -100 110 0 0 {name=l18 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} -100 130 0 0 {name=l19 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} -100 150 0 0 {name=l20 sig_type=std_logic lab=VSSD}
N -300 170 -100 170 {}
C {devices/ipin.sym} -300 170 0 0 {name=p13 lab=SINK}
N 100 -630 700 -630 {}
C {devices/opin.sym} 700 -630 0 0 {name=p14 lab=PDA}
N 100 -610 140 -610 {}
N 140 -610 140 -540 {}
N 140 -540 700 -540 {}
C {devices/opin.sym} 700 -540 0 0 {name=p15 lab=PDAB}
N 100 -450 140 -450 {}
C {devices/lab_pin.sym} 140 -450 0 1 {name=l23 sig_type=std_logic lab=REFA}
N 100 -430 140 -430 {}
C {devices/lab_pin.sym} 140 -430 0 1 {name=l24 sig_type=std_logic lab=REFAB}
C {sw/nol.sym} 400 -320 0 0 {name=xnol0}
C {devices/lab_pin.sym} 300 -310 0 0 {name=l25 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 300 -290 0 0 {name=l26 sig_type=std_logic lab=VSSA}
N 100 -270 300 -270 {}
C {devices/noconn.sym} 100 -250 0 1 {name=nc_xnol0}
N 500 -310 540 -310 {}
C {devices/lab_pin.sym} 540 -310 0 1 {name=l27 sig_type=std_logic lab=DRVON}
N 500 -290 540 -290 {}
C {devices/lab_pin.sym} 540 -290 0 1 {name=l28 sig_type=std_logic lab=DRVONB}
N 500 -270 540 -270 {}
C {devices/lab_pin.sym} 540 -270 0 1 {name=l29 sig_type=std_logic lab=DRVOFF}
C {devices/noconn.sym} 500 -250 0 0 {name=nc_xnol0_bb}
C {sw/nol.sym} 400 -140 0 0 {name=xnol1}
C {devices/lab_pin.sym} 300 -130 0 0 {name=l30 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 300 -110 0 0 {name=l31 sig_type=std_logic lab=VSSA}
N 100 -90 300 -90 {}
C {devices/noconn.sym} 100 -70 0 1 {name=nc_xnol1}
C {sw/nol.sym} 400 40 0 0 {name=xnol2}
C {devices/lab_pin.sym} 300 50 0 0 {name=l32 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 300 70 0 0 {name=l33 sig_type=std_logic lab=VSSA}
N 100 90 300 90 {}
C {devices/noconn.sym} 100 110 0 1 {name=nc_xnol2}
N 500 50 540 50 {}
C {devices/lab_pin.sym} 540 50 0 1 {name=l34 sig_type=std_logic lab=SNKON}
N 500 70 540 70 {}
C {devices/lab_pin.sym} 540 70 0 1 {name=l35 sig_type=std_logic lab=SNKONB}
N 500 90 540 90 {}
C {devices/lab_pin.sym} 540 90 0 1 {name=l36 sig_type=std_logic lab=DMPON}
N 500 110 540 110 {}
C {devices/lab_pin.sym} 540 110 0 1 {name=l37 sig_type=std_logic lab=DMPONB}
N 500 -130 560 -130 {}
N 560 -130 560 -180 {}
N 560 -180 700 -180 {}
C {devices/opin.sym} 700 -180 0 0 {name=p16 lab=DN}
C {devices/noconn.sym} 500 -110 0 0 {name=nc_dnb}
C {devices/noconn.sym} 500 -90 0 0 {name=nc_botup}
N 500 -70 560 -70 {}
N 560 -70 560 -20 {}
N 560 -20 700 -20 {}
C {devices/opin.sym} 700 -20 0 0 {name=p17 lab=DPB}
T {a long first inverter sets a gap of a few ns;
every pair that could tie VREFB to VSSA,
and sink against dump, has one} 160 200 0 0 0.25 0.25 {}
T {the digital supply may differ from VDDA
by 0.24 V either way} -300 220 0 0 0.25 0.25 {}
N 1000 -300 2100 -300 {}
C {devices/iopin.sym} 2100 -300 0 0 {name=p5 lab=VREFB}
N 1000 -300 1000 300 {}
N 1000 300 1380 300 {}
N 1100 -100 2100 -100 {}
C {devices/iopin.sym} 2100 -100 0 0 {name=p6 lab=SNS}
N 1100 100 2100 100 {}
C {devices/iopin.sym} 2100 100 0 0 {name=p8 lab=SINKO}
N 1100 500 2100 500 {}
C {devices/iopin.sym} 2100 500 0 0 {name=p7 lab=DRVO}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -200 0 0 {name=MPREF l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 -200 0 0 {name=l40 sig_type=std_logic lab=REFAB}
N 1100 -230 1100 -300 {}
N 1100 -170 1100 -100 {}
N 1100 -200 1180 -200 {}
C {devices/lab_pin.sym} 1180 -200 0 1 {name=l41 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -200 2 0 {name=MNREF l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -200 0 1 {name=l42 sig_type=std_logic lab=REFA}
N 1380 -230 1380 -300 {}
N 1380 -170 1380 -100 {}
N 1380 -200 1300 -200 {}
C {devices/lab_pin.sym} 1300 -200 0 0 {name=l43 sig_type=std_logic lab=VSSA}
T {S_ref: the pmos carries it, with
0.8 V of drive: 1.5 kOhm at ss,
1.08 V, 0 C; nmos helps below
0.5 V in pd} 760 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 0 0 0 {name=MPSNK l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l44 sig_type=std_logic lab=SNKONB}
N 1100 -30 1100 -100 {}
N 1100 30 1100 100 {}
N 1100 0 1180 0 {}
C {devices/lab_pin.sym} 1180 0 0 1 {name=l45 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 2 0 {name=MNSNK l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l46 sig_type=std_logic lab=SNKON}
N 1380 -30 1380 -100 {}
N 1380 30 1380 100 {}
N 1380 0 1300 0 {}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l47 sig_type=std_logic lab=VSSA}
T {S_sink: 22 nA,
small; nmos
half the pmos} 760 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 200 2 1 {name=MPDMP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 200 0 0 {name=l48 sig_type=std_logic lab=DMPONB}
N 1100 170 1100 100 {}
N 1100 230 1100 300 {}
N 1100 200 1180 200 {}
C {devices/lab_pin.sym} 1180 200 0 1 {name=l49 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 1 {name=MNDMP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l50 sig_type=std_logic lab=DMPON}
N 1380 170 1380 100 {}
N 1380 230 1380 300 {}
N 1380 200 1300 200 {}
C {devices/lab_pin.sym} 1300 200 0 0 {name=l51 sig_type=std_logic lab=VSSA}
T {S_dump holds the sink's
output at VREFB} 760 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 400 0 0 {name=MPDRV l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 400 0 0 {name=l52 sig_type=std_logic lab=DRVONB}
N 1100 370 1100 300 {}
N 1100 430 1100 500 {}
N 1100 400 1180 400 {}
C {devices/lab_pin.sym} 1180 400 0 1 {name=l53 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 2 0 {name=MNDRV l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l54 sig_type=std_logic lab=DRVON}
N 1380 370 1380 300 {}
N 1380 430 1380 500 {}
N 1380 400 1300 400 {}
C {devices/lab_pin.sym} 1300 400 0 0 {name=l55 sig_type=std_logic lab=VSSA}
T {drive plate: 8 pF in a few ns;
nmos helps the pmos near 0 V} 760 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 -170 0 0 {name=MPREFD l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -170 0 0 {name=l56 sig_type=std_logic lab=REFA}
N 1560 -140 1560 -100 {}
N 1560 -200 1560 -220 {}
N 1560 -220 1680 -220 {}
N 1680 -220 1680 -100 {}
N 1560 -170 1620 -170 {}
C {devices/lab_pin.sym} 1620 -170 0 1 {name=l57 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -170 0 0 {name=MNREFD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 -170 0 0 {name=l58 sig_type=std_logic lab=REFAB}
N 1820 -140 1820 -100 {}
N 1820 -200 1820 -220 {}
N 1820 -220 1940 -220 {}
N 1940 -220 1940 -100 {}
N 1820 -170 1880 -170 {}
C {devices/lab_pin.sym} 1880 -170 0 1 {name=l59 sig_type=std_logic lab=VSSA}
T {half size: S_ref opens, and half
its channel charge goes to SNS} 1520 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 -30 0 0 {name=MPSNKD l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l60 sig_type=std_logic lab=SNKON}
N 1560 -60 1560 -100 {}
N 1560 0 1560 20 {}
N 1560 20 1680 20 {}
N 1680 20 1680 -100 {}
N 1560 -30 1620 -30 {}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l61 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -30 0 0 {name=MNSNKD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 -30 0 0 {name=l62 sig_type=std_logic lab=SNKONB}
N 1820 -60 1820 -100 {}
N 1820 0 1820 20 {}
N 1820 20 1940 20 {}
N 1940 20 1940 -100 {}
N 1820 -30 1880 -30 {}
C {devices/lab_pin.sym} 1880 -30 0 1 {name=l63 sig_type=std_logic lab=VSSA}
T {full size: S_sink closes and stays closed, so
its whole channel charge, not half, is taken
from SNS and must be given back} 1520 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 560 0 0 {name=MNDRVL l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 560 0 0 {name=l64 sig_type=std_logic lab=DRVOFF}
N 1560 530 1560 500 {}
N 1560 560 1560 620 {}
N 1500 620 2100 620 {}
C {devices/lab_pin.sym} 1500 620 0 0 {name=l65 sig_type=std_logic lab=VSSA}
T {drive plate to VSSA} 1600 560 0 0 0.2 0.2 {}
