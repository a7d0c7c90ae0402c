* well_level: dc drop from the pass source to its well over both ranges' loads
.include spice/abidingrail.spice

* gmin stepping from the start finds more of the mismatch samples' operating points
.option noopiter
* and Newton starts from the regulated output and the well 0.2 V below the supply: from 0 V,
* mismatch samples at ss and 0 C found no operating point with the extracted ff_amp
.nodeset v(vout)=0.9 v(xdut.well)={vdd-0.2}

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
dc vstep 0 52 1
let shift = v(vin) - v(xdut.well)
let active = shift[0,19]
let sleep = shift[30,52]
let shift_active_min_v = vecmin(active)
let shift_active_max_v = vecmax(active)
let shift_sleep_min_v = vecmin(sleep)
let shift_sleep_max_v = vecmax(sleep)
echo "shift_sleep_min_v = $&shift_sleep_min_v"
echo "shift_sleep_max_v = $&shift_sleep_max_v"
echo "shift_active_min_v = $&shift_active_min_v"
echo "shift_active_max_v = $&shift_active_max_v"
let shift_min_v = min(shift_active_min_v, shift_sleep_min_v)
let shift_max_v = max(shift_active_max_v, shift_sleep_max_v)
echo "shift_min_v = $&shift_min_v"
echo "shift_max_v = $&shift_max_v"
.endc
.end
