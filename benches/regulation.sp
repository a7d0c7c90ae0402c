* regulation: dc output over both ranges' loads
.include spice/abidingrail.spice

* gmin stepping from the start finds more of the mismatch samples' operating points
.option noopiter

* supply, reference, bias and range pin as the chip sees them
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

* active range, 0.5 to 10 mA
dc vload 0.5m 10m 0.5m
wrdata regulation_active.dat vout
let active_min = vecmin(v(vout))
let active_max = vecmax(v(vout))
set amin = "$&active_min"
set amax = "$&active_max"

* sleep range, 1 mA down to 10 uA; one mismatch sample at ss found no operating point from
* scratch at 10 uA but finds the normal one at 1 mA
alter vrange dc=0
dc vload 1m 10u -45u
wrdata regulation_sleep.dat vout
let vout_min_v = vecmin(v(vout))
let vout_max_v = vecmax(v(vout))
echo "vout_sleep_min_v = $&vout_min_v"
echo "vout_sleep_max_v = $&vout_max_v"
echo "vout_active_min_v = $amin"
echo "vout_active_max_v = $amax"
if $amin < vout_min_v
  let vout_min_v = $amin
end
if $amax > vout_max_v
  let vout_max_v = $amax
end
echo "vout_min_v = $&vout_min_v"
echo "vout_max_v = $&vout_max_v"
.endc
.end
