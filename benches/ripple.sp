* ripple: 10 mV peak at 100 kHz on VIN, active range, 10 mA
.include spice/abidingrail.spice

vsup vs0 0 dc {vdd} sin({vdd} 10m 100k 10u)
vextra vs vs0 dc 0 sin(0 0 100k 10u)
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
vload load_set 0 dc 10m
bload vout 0 i=v(load_set)*tanh(v(vout)/0.05)

* The operating point is solved on its own first, because at ss and 0 C the transient's
* own first solution fails where this one converges and is then reused.
.control
op
tran 20n 60u
let drop = v(vin) - v(xdut.well)
* the first two ripple periods let the feed-forward amplifier settle
meas tran well_below_source_max_v max drop from=30u to=60u
meas tran ff_headroom_min_v min drop from=30u to=60u
meas tran vout_ripple_pp_v pp v(vout) from=30u to=60u
meas tran vin_ripple_pp_v pp v(vin) from=30u to=60u

* 30 mV peak (20 mV more in phase), recorded beside the rows, shows how far the clamps hold the well
alter @vextra[sin] = [ 0 20m 100k 10u ]
tran 20n 60u
let drop = v(vin) - v(xdut.well)
meas tran well_below_source_30mv_max_v max drop from=30u to=60u
meas tran ff_headroom_30mv_min_v min drop from=30u to=60u
meas tran vout_ripple_30mv_pp_v pp v(vout) from=30u to=60u
meas tran vin_ripple_30mv_pp_v pp v(vin) from=30u to=60u
.endc
.end
