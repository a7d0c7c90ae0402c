* ea_window: error amplifier output level and gain at 10 Hz in the closed loop, both ranges
.include spice/abidingrail.spice

vsup vs 0 {vdd}
rsup vs vin 0.5
vref vr 0 0.4
rref vr vref 10k
ibias 0 ibias 1u
ribias ibias 0 100meg
vrange vrg 0 {vdd}
rrange vrg range 1k

* FB is opened between the divider tap (fbd) and the amplifier's gate (fb), so the dc loop
* stays closed and the amplifier sees its own operating point
xdut vin vout 0 vref ibias range fbd fb vq vq well well vm vm vg vg vxq vxq vxt vxt vp
+ abidingrail_core
vi fb fbd dc 0 ac 1
xcload vout 0 cap_cmim w=182.6u l=182.6u
* load current, set by vload in volts; it folds back below about 0.1 V so that Newton's
* method cannot pull VOUT below ground while it searches for the operating point
vload load_set 0 dc 10m
bload vout 0 i=v(load_set)*tanh(v(vout)/0.05)

* gmin stepping from the start, and from the regulated output, as in loop_gain
.option noopiter
.nodeset v(vout)=0.9

.control
option numdgt=7

* points 1 and 2 in the active range, 3 and 4 in sleep
foreach point 1 2 3 4
  if $point = 1
    set name = active_500u
    alter vload dc=500u
  end
  if $point = 2
    set name = active_10m
    alter vload dc=10m
  end
  if $point = 3
    set name = sleep_10u
    alter vrange dc=0
    alter vload dc=10u
  end
  if $point = 4
    set name = sleep_1m
    alter vload dc=1m
  end

  * Every analysis starts from an empty set of plots, so a failed op or ac leaves
  * no vector behind and the lines that read it stop the run.
  destroy all
  op
  let eaout = v(xdut.eaout)
  let gate = v(xdut.gate)
  let out = v(vout)
  if abs(out - 0.9) > 0.036
    echo "error: VOUT = $&out V at $name, off 0.90 V by more than 4 %"
    quit 1
  end
  echo "eaout_{$name}_v = $&eaout"
  echo "gate_{$name}_v = $&gate"

  destroy all
  ac lin 1 10 10
  let hz = real(frequency)
  if abs(hz - 10) > 1e-6
    echo "error: ac ran at $&hz Hz"
    quit 1
  end
  let gain = db(mag(v(xdut.eaout) / (v(fb) - v(vref))))
  set gain_{$name} = "$&gain"
  echo "gain_{$name}_db = $&gain"
end

* lowest gains, from the four figures above
destroy all
let gain_10m_min_db = $gain_active_10m
let gain_other_min_db = $gain_active_500u
if $gain_sleep_10u < gain_other_min_db
  let gain_other_min_db = $gain_sleep_10u
end
if $gain_sleep_1m < gain_other_min_db
  let gain_other_min_db = $gain_sleep_1m
end
echo "gain_10m_min_db = $&gain_10m_min_db"
echo "gain_other_min_db = $&gain_other_min_db"
.endc
.end
