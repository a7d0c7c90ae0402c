Load steps on a 10 Ohm source with 100 nF, tau = 1 us
.param ia=0.5m
.param ib=10m
.param ic=5m

Vsrc src 0 dc 1
Rsrc src out 10
Cout out 0 100n
Iload out 0 PWL(0 {ia} 20u {ia} 21u {ib} 40u {ib} 41u {ic})

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 1n 60u 0 10n
let vout = v(out)
wrdata step.dat vout
.endc
.end
