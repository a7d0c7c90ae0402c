* divider_ac: the feedback divider alone, loaded by the error amplifier's input
.include spice/abidingrail.spice

vsup vin 0 {vdd}
vref vref 0 0.4
ibias 0 ibias 1u
vrange range 0 {vdd}
xbias vin 0 ibias range vbn vbna act bgood bgoodb bias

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
