* leakage bleeder: mirrors the pass device's dummy leakage (LEAK) into a sink at VOUT
.subckt bleeder VSS VOUT LEAK

* 1 : 25, so that the sink exceeds the pass device's leakage
xnd LEAK LEAK VSS VSS sg13_lv_nmos w=2u l=0.5u
xns VOUT LEAK VSS VSS sg13_lv_nmos w=50u l=0.5u ng=25

.ends bleeder
