* quiescent: supply current less load current at each range's load points, from a transient
.include spice/abidingrail.spice

vsup vs 0 {vdd}
rsup vs vin 0.5
vref vr 0 0.4
rref vr vref 10k
ibias 0 ibias 1u
ribias ibias 0 100meg
vrange vrg 0 pwl(0 {vdd} 60u {vdd} 60.001u 0)
rrange vrg range 1k

xdut vin vout 0 vref ibias range abidingrail
xcload vout 0 cap_cmim w=182.6u l=182.6u
* 20 us at each load: active 0.5, 1 and 10 mA, then sleep 10 uA, 0.1 mA and 1 mA
* load current, set by vload in volts; it folds back below about 0.1 V so that Newton's
* method cannot pull VOUT below ground while it searches for the operating point
vload load_set 0 pwl(0 0.5m 20u 0.5m 20.1u 1m 40u 1m 40.1u 10m 60u 10m 60.1u 10u 80u 10u 80.1u 0.1m 100u 0.1m 100.1u 1m)
bload vout 0 i=v(load_set)*tanh(v(vout)/0.05)

.tran 20n 120u
* the supply source's current flows out of its + node, so -i(vsup) is drawn from VIN
.meas tran iq_a1 avg par('-i(vsup)-0.5m') from=15u to=20u
.meas tran iq_a2 avg par('-i(vsup)-1m') from=35u to=40u
.meas tran iq_a3 avg par('-i(vsup)-10m') from=55u to=60u
.meas tran iq_s1 avg par('-i(vsup)-10u') from=75u to=80u
.meas tran iq_s2 avg par('-i(vsup)-0.1m') from=95u to=100u
.meas tran iq_s3 avg par('-i(vsup)-1m') from=115u to=120u
.meas tran iq_active_ua param='1e6*max(max(iq_a1, iq_a2), iq_a3)'
.meas tran iq_sleep_ua param='1e6*max(max(iq_s1, iq_s2), iq_s3)'
.end
