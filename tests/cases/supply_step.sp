Supply steps seen by a high-pass well and output, tau = 10 us and 2 us
* drop = VIN - WELL = d0 - gain * (VIN high-passed), vout = 0.9 + vgain * (VIN high-passed)
.param d1=20m
.param d2=-20m
.param d3=50m
.param d4=-50m
.param gain=4
.param vgain=0.5
.param tau=10u
.param v0=1.2
.param d0=0.2

Vin in 0 PWL(0 {v0} 20u {v0} 21u {v0+d1} 120u {v0+d1} 121u {v0+d1+d2}
+ 220u {v0+d1+d2} 221u {v0+d1+d2+d3} 320u {v0+d1+d2+d3} 321u {v0+d1+d2+d3+d4})
Rlow in low 1k
Clow low 0 {tau/1k}
Rfast in fast 1k
Cfast fast 0 2n
Bwell well 0 v=v(in) - {d0} + {gain}*(v(in) - v(low))
Bout out 0 v=0.9 + {vgain}*(v(in) - v(fast))

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 10n 420u 0 50n
let vin = v(in)
let vout = v(out)
wrdata supply.dat vin vout well
.endc
.end
