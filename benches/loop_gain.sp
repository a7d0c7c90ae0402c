* loop_gain: regulation loop gain by Tian's probe at FB, both ranges over their loads
.include spice/abidingrail.spice

vsup vs 0 {vdd}
rsup vs vin 0.5
vref vr 0 0.4
rref vr vref 10k
ibias 0 ibias 1u
ribias ibias 0 100meg
vrange vrg 0 {vdd}
rrange vrg range 1k

* FB is opened between the divider tap (fbd) and the amplifier's gate (fb)
xdut vin vout 0 vref ibias range fbd fb vq vq well well vm vm vg vg vxq vxq vxt vxt vp
+ abidingrail_core
vi fb fbd dc 0 ac 1
ii 0 fb dc 0 ac 0
xcload vout 0 cap_cmim w=182.6u l=182.6u
* load current, set by vload in volts; it folds back below about 0.1 V so that Newton's
* method cannot pull VOUT below ground while it searches for the operating point
vload load_set 0 dc 10m
bload vout 0 i=v(load_set)*tanh(v(vout)/0.05)

* gmin stepping from the start, and from the regulated output: with either alone some corner
* found no operating point (10 mA at ff and 85 C with the core extracted, 10 mA at tt with
* every block from its schematic)
.option noopiter
.nodeset v(vout)=0.9

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

foreach load 500u 1m 10m
  alter vload dc=$load
  dc vload $load $load 1m
  let vout = v(vout)
  let vin = v(vin)
  let well = v(well)
  let bgood = v(xdut.bgood)
  wrdata dc_active_{$load}.dat vout vin well bgood
  alter vi acmag=1
  alter ii acmag=0
  ac dec 20 1 1g
  let vx = v(fb)
  let iv = i(vi)
  wrdata lg_active_{$load}_v.dat vx iv
  alter vi acmag=0
  alter ii acmag=1
  ac dec 20 1 1g
  let vx = v(fb)
  let iv = i(vi)
  wrdata lg_active_{$load}_i.dat vx iv
end

alter vrange dc=0
foreach load 10u 100u 1m
  alter vload dc=$load
  dc vload $load $load 1m
  let vout = v(vout)
  let vin = v(vin)
  let well = v(well)
  let bgood = v(xdut.bgood)
  wrdata dc_sleep_{$load}.dat vout vin well bgood
  alter vi acmag=1
  alter ii acmag=0
  ac dec 20 1 1g
  let vx = v(fb)
  let iv = i(vi)
  wrdata lg_sleep_{$load}_v.dat vx iv
  alter vi acmag=0
  alter ii acmag=1
  ac dec 20 1 1g
  let vx = v(fb)
  let iv = i(vi)
  wrdata lg_sleep_{$load}_i.dat vx iv
end
.endc
.end
