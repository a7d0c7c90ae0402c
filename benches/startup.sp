* startup: VIN ramps from 0 in 10 us with no initial operating point, 1 mA load
.include spice/abidingrail.spice

* one chip in each range, side by side on the same ramp
vsup vs 0 pwl(0 0 10u {vdd})
vref vr 0 pwl(0 0 10u 0.4)
ibias_a 0 ibias_a 1u
ribias_a ibias_a 0 100meg
ibias_s 0 ibias_s 1u
ribias_s ibias_s 0 100meg
vrange vrg 0 pwl(0 0 10u {vdd})

rsup_a vs vin_a 0.5
rref_a vr vref_a 10k
rrange_a vrg range_a 1k
xdut_a vin_a vout_a 0 vref_a ibias_a range_a abidingrail
xcload_a vout_a 0 cap_cmim w=182.6u l=182.6u
* a resistor, so the load draws no current before the output is up
rload_a vout_a 0 900

rsup_s vs vin_s 0.5
rref_s vr vref_s 10k
rrange_s 0 range_s 1k
xdut_s vin_s vout_s 0 vref_s ibias_s range_s abidingrail
xcload_s vout_s 0 cap_cmim w=182.6u l=182.6u
rload_s vout_s 0 900

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 20n 210u uic
meas tran vout_end_a avg v(vout_a) from=200u to=210u
meas tran vout_end_s avg v(vout_s) from=200u to=210u
let well_drop_a = v(vin_a) - v(xdut_a.well)
let well_drop_s = v(vin_s) - v(xdut_s.well)
meas tran drop_a max well_drop_a from=0 to=210u
meas tran drop_s max well_drop_s from=0 to=210u
let vout_error_pct = 100 * max(abs(vout_end_a - 0.9), abs(vout_end_s - 0.9)) / 0.9
let well_below_source_max_v = max(drop_a, drop_s)
echo "vout_error_pct = $&vout_error_pct"
echo "well_below_source_max_v = $&well_below_source_max_v"
let well_a = v(xdut_a.well)
let well_s = v(xdut_s.well)
wrdata startup.dat vin_a vout_a well_a vin_s vout_s well_s
.endc
.end
