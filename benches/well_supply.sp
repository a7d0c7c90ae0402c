* well_supply: dc well level and output against the supply, active range, 10 mA
.include spice/abidingrail.spice

* gmin stepping from the start, as in the other dc sweeps
.option noopiter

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
vload load_set 0 dc 10m
bload vout 0 i=v(load_set)*tanh(v(vout)/0.05)

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* RANGE follows the corner's supply, not the sweep, so it stays high down to 1.10 V
dc vsup 1.10 1.36 0.01
let well = v(xdut.well)
let vin = v(vin)
wrdata well_supply.dat vin well vout
let shift = v(vin) - v(xdut.well)
let shift_min_v = vecmin(shift)
let shift_max_v = vecmax(shift)
echo "shift_min_v = $&shift_min_v"
echo "shift_max_v = $&shift_max_v"
.endc
.end
