* level_loop: the level shift's loops by Tian's probe, both ranges at 10 mA and 1 mA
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

* Every loop is opened at once, each probe a 0 V source at dc, and the gate side of each
* break is named x_LOOP: the VP loop at the sink's gate, the servo at VQ, and the VQ and
* VPT followers at their output devices' gates.
xdut vin vout 0 vref ibias range fb fb vqd x_servo well well vm vm vg x_vp vxq x_vq vxt x_vpt vp
+ abidingrail_core
vi_vp x_vp vg dc 0 ac 0
ii_vp 0 x_vp dc 0 ac 0
vi_servo x_servo vqd dc 0 ac 0
ii_servo 0 x_servo dc 0 ac 0
vi_vq x_vq vxq dc 0 ac 0
ii_vq 0 x_vq dc 0 ac 0
vi_vpt x_vpt vxt dc 0 ac 0
ii_vpt 0 x_vpt dc 0 ac 0
xcload vout 0 cap_cmim w=182.6u l=182.6u
* load current, set by vload in volts; it folds back below about 0.1 V so that Newton's
* method cannot pull VOUT below ground while it searches for the operating point
vload load_set 0 dc 10m
bload vout 0 i=v(load_set)*tanh(v(vout)/0.05)

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

foreach loop vp servo vq vpt
  alter vi_$loop acmag=1
  ac dec 20 0.01 1g
  let vx = v(x_$loop)
  let iv = i(vi_$loop)
  wrdata lg_{$loop}_active_v.dat vx iv
  alter vi_$loop acmag=0
  alter ii_$loop acmag=1
  ac dec 20 0.01 1g
  let vx = v(x_$loop)
  let iv = i(vi_$loop)
  wrdata lg_{$loop}_active_i.dat vx iv
  alter ii_$loop acmag=0
end

alter vrange dc=0
alter vload dc=1m
foreach loop vp servo vq vpt
  alter vi_$loop acmag=1
  ac dec 20 0.01 1g
  let vx = v(x_$loop)
  let iv = i(vi_$loop)
  wrdata lg_{$loop}_sleep_v.dat vx iv
  alter vi_$loop acmag=0
  alter ii_$loop acmag=1
  ac dec 20 0.01 1g
  let vx = v(x_$loop)
  let iv = i(vi_$loop)
  wrdata lg_{$loop}_sleep_i.dat vx iv
  alter ii_$loop acmag=0
end
.endc
.end
