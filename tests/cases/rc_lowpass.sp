RC low-pass as a PSRR stand-in
.param r=1k
.param c=1n

Vin in 0 dc 0 ac 1
R1 in out {r}
C1 out 0 {c}

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
* off-grid points, so that 10 Hz, 100 kHz and 1 MHz are interpolated
ac dec 20 3 30meg
let vin = v(in)
let vout = v(out)
wrdata psrr.dat vin vout
.endc
.end
