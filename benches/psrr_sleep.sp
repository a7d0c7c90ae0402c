* psrr_sleep: supply rejection, sleep range, 1 mA
.include spice/abidingrail.spice

vsup vs 0 dc {vdd} ac 1
rsup vs vin 0.5
vref vr 0 0.4
rref vr vref 10k
ibias 0 ibias 1u
ribias ibias 0 100meg
vrange vrg 0 0
rrange vrg range 1k

xdut vin vout 0 vref ibias range abidingrail
xcload vout 0 cap_cmim w=182.6u l=182.6u
* load current, set by vload in volts; it folds back below about 0.1 V so that Newton's
* method cannot pull VOUT below ground while it searches for the operating point
vload load_set 0 dc 1m
bload vout 0 i=v(load_set)*tanh(v(vout)/0.05)

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* operating point of the ac run, checked by the post script
dc vload 1m 1m 1m
let vout = v(vout)
let vin = v(vin)
let well = v(xdut.well)
let bgood = v(xdut.xcore.bgood)
wrdata dc_sleep_1m.dat vout vin well bgood

ac dec 20 5 20meg
wrdata psrr.dat vin vout
.endc
.end
