* whole: supply ripple, load steps in both ranges and a range change, transistors throughout
.include spice/abidingrail.spice

vsup vs 0 dc {vdd} sin({vdd} 10m 100k)
rsup vs vin 0.5
vref vr 0 0.4
rref vr vref 10k
ibias 0 ibias 1u
ribias ibias 0 100meg
* active to 60 us, sleep to 120 us, active again after
vrange vrg 0 pwl(0 {vdd} 60u {vdd} 60.001u 0 120u 0 120.001u {vdd})
rrange vrg range 1k

xdut vin vout 0 vref ibias range abidingrail
xcload vout 0 cap_cmim w=182.6u l=182.6u
* active: 0.5 to 10 mA and back; 1 mA across the range changes; sleep: 10 uA and back
* load current, set by vload in volts; it folds back below about 0.1 V so that Newton's
* method cannot pull VOUT below ground while it searches for the operating point
vload load_set 0 pwl(0 0.5m 20u 0.5m 21u 10m 35u 10m 36u 0.5m 50u 0.5m 51u 1m 80u 1m 81u 10u 95u 10u 96u 1m 140u 1m)
bload vout 0 i=v(load_set)*tanh(v(vout)/0.05)

.tran 20n 140u
* settled windows, each from 8 us after an event to the next one
.meas tran hi1 max v(vout) from=10u to=20u
.meas tran lo1 min v(vout) from=10u to=20u
.meas tran hi2 max v(vout) from=29u to=35u
.meas tran lo2 min v(vout) from=29u to=35u
.meas tran hi3 max v(vout) from=44u to=50u
.meas tran lo3 min v(vout) from=44u to=50u
.meas tran hi4 max v(vout) from=68u to=80u
.meas tran lo4 min v(vout) from=68u to=80u
.meas tran hi5 max v(vout) from=89u to=95u
.meas tran lo5 min v(vout) from=89u to=95u
.meas tran hi6 max v(vout) from=104u to=120u
.meas tran lo6 min v(vout) from=104u to=120u
.meas tran hi7 max v(vout) from=128u to=140u
.meas tran lo7 min v(vout) from=128u to=140u
.meas tran vhi param='max(max(max(hi1, hi2), max(hi3, hi4)), max(max(hi5, hi6), hi7))'
.meas tran vlo param='min(min(min(lo1, lo2), min(lo3, lo4)), min(min(lo5, lo6), lo7))'
.meas tran vout_error_max_pct param='100*max(vhi-0.9, 0.9-vlo)/0.9'
.end
