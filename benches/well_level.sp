* well_level: dc drop from the pass source to its well over both ranges' loads
.include spice/abidingrail.spice

* gmin stepping from the start finds more of the mismatch samples' operating points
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
dc vload 0.5m 10m 0.5m
let shift = v(vin) - v(xdut.well)
let active_min = vecmin(shift)
let active_max = vecmax(shift)
set amin = "$&active_min"
set amax = "$&active_max"

* sleep range from 1 mA down, as in the regulation bench
alter vrange dc=0
dc vload 1m 10u -45u
let shift = v(vin) - v(xdut.well)
let shift_min_v = vecmin(shift)
let shift_max_v = vecmax(shift)
echo "shift_sleep_min_v = $&shift_min_v"
echo "shift_sleep_max_v = $&shift_max_v"
echo "shift_active_min_v = $amin"
echo "shift_active_max_v = $amax"
if $amin < shift_min_v
  let shift_min_v = $amin
end
if $amax > shift_max_v
  let shift_max_v = $amax
end
echo "shift_min_v = $&shift_min_v"
echo "shift_max_v = $&shift_max_v"
.endc
.end
