v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias from IBIAS} -1240 -640 0 0 0.4 0.4 {}
T {input stage} -160 -640 0 0 0.4 0.4 {}
T {output stage} 400 -640 0 0 0.4 0.4 {}
T {fingers of at most 5 um through ng: one wider finger lies outside the model's fitted range} -1240 600 0 0 0.3 0.3 {}
N -1300 -520 960 -520 {}
N -1300 520 960 520 {}
C {devices/iopin.sym} -1300 -520 0 1 {name=p1 lab=VDDA}
C {devices/iopin.sym} -1300 520 0 1 {name=p2 lab=VSSA}
C {devices/ipin.sym} -1260 -100 0 0 {name=p7 lab=PD}
C {devices/ipin.sym} -1260 -40 0 0 {name=p8 lab=PDB}
C {sg13g2_pr/sg13_lv_pmos.sym} -1180 -490 0 0 {name=MPU0 w=1u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -1200 -490 0 0 {name=l1 sig_type=std_logic lab=PDB}
N -1160 -490 -1160 -520 {}
N -1160 -460 -1160 -420 {}
N -1160 -420 -1040 -420 {}
T {pb to VDDA in pd} -1250 -410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1060 -490 0 0 {name=MP0 w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -1040 -490 -1040 -520 {}
N -1080 -490 -1080 -440 {}
N -1080 -440 -1040 -440 {}
N -1040 -460 -1040 -330 {}
T {1 uA diode; wide so pb
drives MS0 at ss} -1250 -370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1060 -300 0 0 {name=MS0 w=2u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -1080 -300 0 0 {name=l2 sig_type=std_logic lab=PD}
N -1040 -300 -960 -300 {}
C {devices/lab_pin.sym} -960 -300 0 1 {name=l3 sig_type=std_logic lab=VDDA}
T {IBIAS cut; short, as its
gate sees only pb} -1250 -190 0 0 0.25 0.25 {}
N -1040 -270 -1040 -220 {}
N -1040 -220 -1260 -220 {}
C {devices/ipin.sym} -1260 -220 0 0 {name=p6 lab=IBIAS}
N -1040 -420 -920 -420 {}
N -920 -420 -920 -490 {}
N -920 -420 -720 -420 {}
N -720 -420 -720 -490 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 -490 0 0 {name=MP1 w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -880 -490 -880 -520 {}
N -880 -460 -880 460 {}
T {MP0 copy,
1 uA} -870 -380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 490 0 0 {name=MN0 w=1u l=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
N -880 490 -880 520 {}
N -920 490 -920 440 {}
N -920 440 -880 440 {}
T {2 units at 1 uA: fast wake;
l 4u, as 2u ran 25 % high} -1250 380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 490 0 0 {name=MPD0 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -1020 490 0 0 {name=l4 sig_type=std_logic lab=PD}
N -980 490 -980 520 {}
N -980 460 -980 420 {}
N -980 420 -880 420 {}
T {nb to VSSA in pd} -1250 460 0 0 0.25 0.25 {}
N -880 380 -840 380 {}
C {devices/lab_pin.sym} -840 380 0 1 {name=l5 sig_type=std_logic lab=nb}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 -490 0 0 {name=MP5 w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -680 -490 -680 -520 {}
N -680 -460 -680 290 {}
T {MP0 copy,
1 uA for
the sink bias} -670 -380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 320 0 0 {name=MN3 w=1u l=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
N -720 320 -720 270 {}
N -720 270 -680 270 {}
N -680 320 -600 320 {}
C {devices/lab_pin.sym} -600 320 0 1 {name=l7 sig_type=std_logic lab=VSSA}
T {2 MN2 units at 1 uA,
same density} -860 250 0 1 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} -680 410 0 0 {name=R3 w=1e-6 l=13.2e-6 b=9 m=1 value=202.7k model=rhigh body=VSSA spiceprefix=X}
N -680 350 -680 380 {}
N -680 440 -680 520 {}
T {200 k unit, 0.2 V;
ratio to R2} -600 380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -760 490 0 0 {name=MPD3 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -780 490 0 0 {name=l8 sig_type=std_logic lab=PD}
N -740 490 -740 520 {}
N -740 460 -740 230 {}
N -740 230 -680 230 {}
T {sink gates to
VSSA in pd} -860 160 0 1 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} -620 100 3 0 {name=RF w=0.5e-6 l=7e-6 b=0 m=1 value=21.02k model=rhigh body=VSSA spiceprefix=X}
N -680 100 -650 100 {}
N -590 100 -520 100 {}
C {devices/lab_pin.sym} -520 100 0 1 {name=l9 sig_type=std_logic lab=nbo}
C {sg13g2_pr/cap_cmim.sym} -520 160 0 0 {name=CF model=cap_cmim w=41e-6 l=41e-6 m=1 spiceprefix=X}
N -520 100 -520 130 {}
N -520 190 -520 520 {}
T {22 k with 2.5 pF: 250 kHz
filter on nbo, wakes fast} -670 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -490 0 0 {name=MS1 w=8u l=0.3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -40 -490 0 0 {name=l10 sig_type=std_logic lab=PD}
N 0 -490 0 -520 {}
N 0 -460 0 -440 {}
N -100 -440 100 -440 {}
T {stage 1 cut;
drop as MS2} -200 -470 0 1 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -100 -390 0 1 {name=RA w=1e-6 l=40.2e-6 b=0 m=1 value=10.5k model=rppd body=VSSA spiceprefix=X}
C {sg13g2_pr/rppd.sym} 100 -390 0 0 {name=RB w=1e-6 l=40.2e-6 b=0 m=1 value=10.5k model=rppd body=VSSA spiceprefix=X}
N -100 -440 -100 -420 {}
N 100 -440 100 -420 {}
T {10.5 k, 70 mV each: cuts the
loads' 1/f and thermal noise} -440 -420 0 0 0.25 0.25 {}
N -100 -360 -100 -250 {}
N 100 -360 100 -250 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 -220 0 1 {name=MP2 w=60u l=1u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -220 0 0 {name=MP3 w=60u l=1u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
N -100 -220 -180 -220 {}
C {devices/lab_pin.sym} -180 -220 0 0 {name=l13 sig_type=std_logic lab=VDDA}
N 100 -220 180 -220 {}
C {devices/lab_pin.sym} 180 -220 0 1 {name=l14 sig_type=std_logic lab=VDDA}
N -60 -220 60 -220 {}
N -60 -220 -60 -160 {}
N -60 -160 -100 -160 {}
T {loads 60 um2,
wide for a
low vsg} -440 -250 0 0 0.25 0.25 {}
N -100 -190 -100 90 {}
N 100 -190 100 90 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 120 0 0 {name=M1 w=40u l=4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 120 0 1 {name=M2 w=40u l=4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N -100 120 100 120 {}
C {devices/lab_pin.sym} 0 120 0 0 {name=l16 sig_type=std_logic lab=VSSA}
N -300 120 -140 120 {}
C {devices/ipin.sym} -300 120 0 0 {name=p5 lab=FB}
N 140 120 300 120 {}
C {devices/ipin.sym} 300 120 0 1 {name=p3 lab=VREF}
T {pair 160 um2 each: low 1/f,
gm of weak inversion} -440 160 0 0 0.25 0.25 {}
N -100 150 -100 180 {}
N 100 150 100 180 {}
N -100 180 100 180 {}
N 0 180 0 270 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 300 0 0 {name=MST w=2u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -40 300 0 0 {name=l18 sig_type=std_logic lab=PDB}
N 0 300 80 300 {}
C {devices/lab_pin.sym} 80 300 0 1 {name=l19 sig_type=std_logic lab=VSSA}
T {tail cut: stops the
pd leakage of MN1} -440 280 0 0 0.25 0.25 {}
N 0 330 0 460 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 490 0 0 {name=MN1 w=1u l=4u ng=1 m=26 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -40 490 0 0 {name=l20 sig_type=std_logic lab=nb}
N 0 490 0 520 {}
T {tail, 26 units: 13 uA,
so that the 21 pF miller
keeps its ugf} -440 420 0 0 0.25 0.25 {}
N 100 -40 300 -40 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -490 0 0 {name=MPU2 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 260 -490 0 0 {name=l22 sig_type=std_logic lab=PDB}
N 300 -490 300 -520 {}
N 300 -460 300 -40 {}
T {holds MP4 off
until the bias is up} 310 -450 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -490 0 0 {name=MS2 w=14u l=0.3u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -490 0 0 {name=l23 sig_type=std_logic lab=PD}
N 560 -490 560 -520 {}
N 560 -460 560 -410 {}
T {stage 2 cut,
MS1's density} 640 -500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -380 0 0 {name=MP4 w=16u l=1u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 300 -380 520 -380 {}
N 560 -380 640 -380 {}
C {devices/lab_pin.sym} 640 -380 0 1 {name=l24 sig_type=std_logic lab=VDDA}
T {8 uA; vsg equals the load's
plus the RA drop, so no
systematic offset} 640 -340 0 0 0.25 0.25 {}
N 560 -350 560 280 {}
C {sg13g2_pr/rppd.sym} 360 -200 3 0 {name=RZ w=1e-6 l=56e-6 b=0 m=1 value=14.54k model=rppd body=VSSA spiceprefix=X}
N 300 -200 330 -200 {}
C {sg13g2_pr/cap_cmim.sym} 480 -200 3 0 {name=CC model=cap_cmim w=68.57e-6 l=68.57e-6 m=3 spiceprefix=X}
N 390 -200 450 -200 {}
N 510 -200 560 -200 {}
T {15 k: left-half-plane
zero, heavy-load pm} 310 -140 0 0 0.25 0.25 {}
T {21 pF miller: 1 MHz
ugf, low kT/C noise; three
squares, since one MIM is
at most 5,625 um2} 310 -80 0 0 0.25 0.25 {}
N 560 0 960 0 {}
C {devices/opin.sym} 960 0 0 0 {name=p4 lab=VREFB}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 310 0 0 {name=MN2 w=1u l=4u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 310 0 0 {name=l27 sig_type=std_logic lab=nbo}
N 560 310 640 310 {}
C {devices/lab_pin.sym} 640 310 0 1 {name=l28 sig_type=std_logic lab=VSSA}
T {output sink, 16 units:
8 uA on R2} 310 230 0 0 0.25 0.25 {}
N 560 340 560 380 {}
C {sg13g2_pr/rhigh.sym} 560 410 0 0 {name=R2 w=1e-6 l=13.2e-6 b=9 m=8 value=25.34k model=rhigh body=VSSA spiceprefix=X}
N 560 440 560 520 {}
T {8 R3 units, 25 k, 0.2 V:
divides the sink's and
nbo's noise by 45} 310 420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 490 0 0 {name=MPD1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 490 0 0 {name=l30 sig_type=std_logic lab=PD}
N 700 490 700 520 {}
N 700 460 700 0 {}
T {VREFB to
VSSA in pd} 720 380 0 0 0.25 0.25 {}
