* regulation: dc output over both ranges' loads
.include spice/abidingrail.spice

* gmin stepping from the start finds more of the mismatch samples' operating points
.option noopiter
* and Newton starts from the regulated output and the well 0.2 V below the supply: from 0 V,
* mismatch samples at ss and 0 C found no operating point with the extracted ff_amp
.nodeset v(vout)=0.9 v(xdut.well)={vdd-0.2}

* supply, reference, bias and range pin as the chip sees them
vsup vs 0 {vdd}
rsup vs vin 0.5
vref vr 0 0.4
rref vr vref 10k
ibias 0 ibias 1u
ribias ibias 0 100meg
rrange vrg range 1k

xdut vin vout 0 vref ibias range abidingrail
xcload vout 0 cap_cmim w=182.6u l=182.6u
* One dc sweep over both ranges, so that every point starts from the last one and the sleep
* range needs no operating point from scratch (at ss and 0 C some mismatch samples found none
* there): step 0 to 19 is the active range from 10 mA down to 0.5 mA, step 20 to 30 takes
* RANGE down to 0 V at 0.5 mA, and step 30 to 52 is the sleep range from 1 mA down to 10 uA.
vstep step 0 dc 0
bset load_set 0 v = v(step) < 19.5 ? 10e-3 - 0.5e-3 * v(step) : (v(step) < 29.5 ? 0.5e-3 : 1e-3 - 45e-6 * (v(step) - 30))
bpin vrg 0 v = v(step) < 20.5 ? {vdd} : (v(step) < 29.5 ? {vdd} * (30 - v(step)) / 10 : 0)

* load current, set by load_set in volts; it folds back below about 0.1 V so that Newton's
* method cannot pull VOUT below ground while it searches for the operating point
bload vout 0 i=v(load_set)*tanh(v(vout)/0.05)

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

dc vstep 0 52 1
let load = v(load_set)
let pin = v(range)
wrdata regulation.dat load pin vout
let active = v(vout)[0,19]
let sleep = v(vout)[30,52]
let vout_active_min_v = vecmin(active)
let vout_active_max_v = vecmax(active)
let vout_sleep_min_v = vecmin(sleep)
let vout_sleep_max_v = vecmax(sleep)
echo "vout_sleep_min_v = $&vout_sleep_min_v"
echo "vout_sleep_max_v = $&vout_sleep_max_v"
echo "vout_active_min_v = $&vout_active_min_v"
echo "vout_active_max_v = $&vout_active_max_v"
let vout_min_v = min(vout_active_min_v, vout_sleep_min_v)
let vout_max_v = max(vout_active_max_v, vout_sleep_max_v)
echo "vout_min_v = $&vout_min_v"
echo "vout_max_v = $&vout_max_v"
.endc
.end
