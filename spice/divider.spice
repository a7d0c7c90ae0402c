* feedback divider: nine 100 kOhm rppd units, five over four
.subckt divider VOUT FB VSS

* 0.90 V to 0.40 V at 1.0 uA; w = 1 um keeps the units matched
xr1 VOUT n1 VSS rppd w=1u l=380u
xr2 n1   n2 VSS rppd w=1u l=380u
xr3 n2   n3 VSS rppd w=1u l=380u
xr4 n3   n4 VSS rppd w=1u l=380u
xr5 n4   FB VSS rppd w=1u l=380u
xr6 FB   n6 VSS rppd w=1u l=380u
xr7 n6   n7 VSS rppd w=1u l=380u
xr8 n7   n8 VSS rppd w=1u l=380u
xr9 n8  VSS VSS rppd w=1u l=380u

* C_FF across the upper five, so that 500 kOhm C_FF equals 400 kOhm times the FB node capacitance
xcff VOUT FB cap_cmim w=12u l=12u

.ends divider
