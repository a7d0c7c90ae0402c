* four fingers of a pair, a shorted dummy, an odd finger and wiring, as Magic writes them
.subckt sample A B G W
X0 A G B W sg13_lv_pmos ad=1.9p pd=10.38u as=1.0p ps=6u w=10u l=0.13u pre_layout=0
X1 B G A W sg13_lv_pmos ad=1.0p pd=6u as=1.9p ps=10.38u w=10u l=0.13u pre_layout=0
X2 A G B W sg13_lv_pmos ad=1.9p pd=10.38u as=1.0p ps=6u w=10u l=0.13u pre_layout=0
X3 B G A W sg13_lv_pmos ad=1.0p pd=6u as=1.9p ps=10.38u w=10u l=0.13u pre_layout=0
X4 B B B W sg13_lv_pmos ad=3p pd=20u as=0 ps=0 w=10u l=0.13u pre_layout=0
X5 A G B W sg13_lv_pmos ad=0.2p pd=2u as=0.2p ps=2u w=0.96u l=0.13u pre_layout=0
Cw0 A G 1.5e-15
Rsubstrate untied_substrate 0 1m
.ends sample
