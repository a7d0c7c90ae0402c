* load_step: 0.5 to 10 mA and back with 1 us edges, active range
.include spice/abidingrail.spice

vsup vs 0 {vdd}
rsup vs vin 0.5
vref vr 0 0.4
rref vr vref 10k
ibias 0 ibias 1u
ribias ibias 0 100meg
vrange vrg 0 {vdd}
rrange vrg range 1k

xdut vin vout 0 vref ibias range abidingrail
xcload vout 0 cap_cmim w=182.6u l=182.6u
* load current, set by vload in volts; it folds back below about 0.1 V so that Newton's
* method cannot pull VOUT below ground while it searches for the operating point
vload load_set 0 pwl(0 0.5m 10u 0.5m 11u 10m 20u 10m 21u 0.5m)
bload vout 0 i=v(load_set)*tanh(v(vout)/0.05)

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 5n 30u
let load = v(load_set)
wrdata step.dat vout load
.endc
.end
