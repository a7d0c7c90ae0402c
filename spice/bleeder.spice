* leakage bleeder: a dummy of the pass device whose off-current is mirrored into VOUT
.subckt bleeder VIN VSS VOUT WELL

* dummy, one twentieth of the pass device, gate on source, well on WELL
xdum lk VIN VIN WELL sg13_lv_pmos w={floor(pass_ng/20)*10u} l=0.13u ng={floor(pass_ng/20)}

* mirror, 1 : 25 so that the sink exceeds the pass device's leakage
xnd lk lk VSS VSS sg13_lv_nmos w=2u l=0.5u
xns VOUT lk VSS VSS sg13_lv_nmos w=50u l=0.5u ng=25

.ends bleeder
