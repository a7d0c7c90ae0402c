* range_change: RANGE toggles under a 1 mA load
.include spice/abidingrail.spice

vsup vs 0 {vdd}
rsup vs vin 0.5
vref vr 0 0.4
rref vr vref 10k
ibias 0 ibias 1u
ribias ibias 0 100meg
* active, to sleep at 20 us, back to active at 60 us, 1 ns edges
vrange vrg 0 pwl(0 {vdd} 20u {vdd} 20.001u 0 60u 0 60.001u {vdd})
rrange vrg range 1k

xdut vin vout 0 vref ibias range abidingrail
xcload vout 0 cap_cmim w=182.6u l=182.6u
* load current, set by vload in volts; it folds back below about 0.1 V so that Newton's
* method cannot pull VOUT below ground while it searches for the operating point
vload load_set 0 dc 1m
bload vout 0 i=v(load_set)*tanh(v(vout)/0.05)

.tran 5n 100u
.meas tran vout_before avg v(vout) from=15u to=20u
.meas tran vout_high max v(vout) from=20u to=100u
.meas tran vout_low min v(vout) from=20u to=100u
.meas tran dv_max_mv param='1e3*max(vout_high-vout_before, vout_before-vout_low)'
.end
