* supply_step: VIN steps up and down by 20 and 50 mV with 1 us edges, active range, 10 mA
.include spice/abidingrail.spice

* The steps start from the corner's supply, except at the fast corner's 1.32 V, where they start
* from 1.27 V so that VIN stays within 1.15 to 1.32 V.
.param base={min(vdd, 1.27)}
* Each step is held 25 ms, two and a half times the slowest recovery seen (9.7 ms after up50
* at ss).
.param hold=25m
.param t1=0.1m
.param t2={t1+hold}
.param t3={t2+hold}
.param t4={t3+hold}

vsup vs 0 pwl(0 {base} {t1} {base} {t1+1u} {base+20m} {t2} {base+20m} {t2+1u} {base}
+ {t3} {base} {t3+1u} {base+50m} {t4} {base+50m} {t4+1u} {base})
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
save vin vout xdut.well
op
* the edges are repeated in the post script, and the end is t4 + 25 ms
tran 1u 100.1m 0 10u
let well = v(xdut.well)
wrdata supply.dat vin vout well
.endc
.end
