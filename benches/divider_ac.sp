* divider_ac: the feedback divider alone, loaded by the error amplifier's input
.include spice/abidingrail.spice

vsup vs 0 {vdd}
rsup vs vin 0.5
vref vr 0 0.4
rref vr vref 10k
ibias 0 ibias 1u
ribias ibias 0 100meg
vrange vrg 0 {vdd}
rrange vrg range 1k
xbias vin 0 ibias range vbn vbna act bgood bgoodb bias

* VOUT stands for the regulated output, whose impedance is low next to the divider's 900 kOhm
vout vout 0 dc 0.9 ac 1
xdiv vout fb 0 divider
xea vin 0 vref fb eaout vhold vbn vbna error_amp
vhold vhold 0 0.9
* holds the amplifier's output mid-range, so its input pair sits as in the loop
rhold eaout ea_level 1k
vea ea_level 0 0.5

.control
ac dec 20 1k 100meg
let gain = mag(v(fb))
let lag = -180*ph(v(fb))/pi
meas ac ratio find gain at=1k
meas ac ratio_5mhz find gain at=5meg
meas ac lag_5mhz_deg find lag at=5meg
.endc
.end
