* ff_loop: feed-forward amplifier loop gain by Tian's probe at its (-) input, both ranges
.include spice/abidingrail.spice
.include spice/bias.spice
.include spice/error_amp.spice
.include spice/gate_buffer.spice
.include spice/divider.spice
.include spice/pass_device.spice
.include spice/bleeder.spice
.include spice/level_shift.spice
.include spice/ff_amp.spice
.include spice/load_tracker.spice

* At ss and 0 C the direct first iteration of the operating point runs into NaN after the
* load steps, while gmin stepping from the start converges.
.option noopiter

vsup vs 0 {vdd}
rsup vs vin 0.5
vref vr 0 0.4
rref vr vref 10k
ibias 0 ibias 1u
ribias ibias 0 100meg
vrange vrg 0 {vdd}
rrange vrg range 1k

* the amplifier's loop is opened between the gain network's tap (vm) and its (-) gate (vmi)
xdut vin vout 0 vref ibias range fb fb vq vq well well vm vmi vg vg vxq vxq vxt vxt vp
+ abidingrail_core
vi vmi vm dc 0 ac 1
ii 0 vmi dc 0 ac 0
xcload vout 0 cap_cmim w=182.6u l=182.6u
* load current, set by vload in volts; it folds back below about 0.1 V so that Newton's
* method cannot pull VOUT below ground while it searches for the operating point
vload load_set 0 dc 10m
bload vout 0 i=v(load_set)*tanh(v(vout)/0.05)

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

foreach load 500u 10m
  alter vload dc=$load
  alter vi acmag=1
  alter ii acmag=0
  ac dec 20 1k 1g
  let vx = v(vmi)
  let iv = i(vi)
  wrdata lg_active_{$load}_v.dat vx iv
  alter vi acmag=0
  alter ii acmag=1
  ac dec 20 1k 1g
  let vx = v(vmi)
  let iv = i(vi)
  wrdata lg_active_{$load}_i.dat vx iv
end

alter vrange dc=0
foreach load 10u 1m
  alter vload dc=$load
  alter vi acmag=1
  alter ii acmag=0
  ac dec 20 1k 1g
  let vx = v(vmi)
  let iv = i(vi)
  wrdata lg_sleep_{$load}_v.dat vx iv
  alter vi acmag=0
  alter ii acmag=1
  ac dec 20 1k 1g
  let vx = v(vmi)
  let iv = i(vi)
  wrdata lg_sleep_{$load}_i.dat vx iv
end
.endc
.end
