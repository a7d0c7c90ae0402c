RC step response, tau = 1 us
.param r=1k
.param c=1n
.param v0=0.1
.param v1=1.0

Vstep in 0 PWL(0 {v0} 10u {v0} 10.001u {v1})
R1 in out {r}
C1 out 0 {c}

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 1n 40u 0 10n
let vout = v(out)
wrdata step.dat vout
.endc
.end
