* psrr_no_ff: supply rejection with the pass device's well on VP, loop alone, both ranges
.include spice/abidingrail.spice

* gmin stepping from the start, as in ff_loop
.option noopiter

vsup vs 0 dc {vdd} ac 1
vref vr 0 0.4
vrange vrg 0 {vdd}

* active range, 10 mA
rsup_a vs vin_a 0.5
rref_a vr vref_a 10k
ibias_a 0 ibias_a 1u
ribias_a ibias_a 0 100meg
rrange_a vrg range_a 1k
xdut_a vin_a vout_a 0 vref_a ibias_a range_a fbd_a fbd_a vq_a vq_a welld_a vp_a vm_a vm_a
+ vg_a vg_a vxq_a vxq_a vxt_a vxt_a vp_a abidingrail_core
xcload_a vout_a 0 cap_cmim w=182.6u l=182.6u
* load current, set by vload in volts; it folds back below about 0.1 V so that Newton's
* method cannot pull VOUT below ground while it searches for the operating point
vload_a load_set_a 0 dc 10m
bload_a vout_a 0 i=v(load_set_a)*tanh(v(vout_a)/0.05)

* sleep range, 1 mA
rsup_s vs vin_s 0.5
rref_s vr vref_s 10k
ibias_s 0 ibias_s 1u
ribias_s ibias_s 0 100meg
rrange_s 0 range_s 1k
xdut_s vin_s vout_s 0 vref_s ibias_s range_s fbd_s fbd_s vq_s vq_s welld_s vp_s vm_s vm_s
+ vg_s vg_s vxq_s vxq_s vxt_s vxt_s vp_s abidingrail_core
xcload_s vout_s 0 cap_cmim w=182.6u l=182.6u
vload_s load_set_s 0 dc 1m
bload_s vout_s 0 i=v(load_set_s)*tanh(v(vout_s)/0.05)

.control
op
ac dec 20 5 20meg
let rejection_active = db(v(vin_a)/v(vout_a))
let rejection_sleep = db(v(vin_s)/v(vout_s))
meas ac psrr_10hz_db find rejection_active at=10
meas ac psrr_100khz_db find rejection_active at=100k
meas ac psrr_1mhz_db find rejection_active at=1meg
meas ac psrr_sleep_10khz_db find rejection_sleep at=10k
.endc
.end
