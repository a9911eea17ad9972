* merge case: fingers, a swapped finger, a shorted dummy, a different width and a capacitor
.subckt blk A B G VSS
X0 A G B VSS sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=0.5u l=1u pre_layout=0
X1 B G A VSS sg13_lv_nmos ad=0.3p pd=3u as=0.4p ps=4u w=0.5u l=1u pre_layout=0
X2 A G B VSS sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=0.5u l=1u pre_layout=0 m=2
X3 VSS VSS VSS VSS sg13_lv_nmos ad=0.5p pd=5u as=0 ps=0 w=0.5u l=1u pre_layout=0
X4 A G B VSS sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=1u l=1u pre_layout=0
X5 A B G VSS sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=0.5u l=1u pre_layout=0
X6 A A A VSS sg13_lv_pmos ad=0.1p pd=1u as=0.3p ps=3u w=0.5u l=1u pre_layout=0
X7 A A A VSS sg13_lv_pmos ad=0.1p pd=1u as=0.3p ps=3u w=0.5u l=1u pre_layout=0
X8 A B VSS rppd w=0.5u l=10u
C0 A B 1.5e-15
.ends blk
