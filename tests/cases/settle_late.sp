Step response that overshoots fast and settles slowly
* vout = 1.05 v(fast) - 0.05 v(slow): it passes through the 1% band within
* about 0.3 us, rises 5% above it and falls back in at about tau2 ln 5
.param tau1=100n
.param tau2=10u

Vstep in 0 PWL(0 0 10u 0 10.001u 1)
Rf in fast 1k
Cf fast 0 {tau1/1k}
Rs in slow 1k
Cs slow 0 {tau2/1k}

Gf 0 out fast 0 1.05
Gs out 0 slow 0 0.05
Rout out 0 1

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 1n 60u 0 10n
let vout = v(out)
wrdata step.dat vout
.endc
.end
