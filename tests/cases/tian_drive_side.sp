Two-pole loop with the Tian probe turned round, x on the driving side
.param gm1=1m
.param r1=100k
.param f1=1k
.param gm2=1m
.param r2=10k
.param f2=1meg

* first stage, gate input at gate; the probe sits between drive (x) and gate
G1 a 0 gate 0 {gm1}
R1 a 0 {r1}
C1 a 0 {1/(6.283185307179586*r1*f1)}

* second stage drives x
G2 0 x a 0 {gm2}
R2 x 0 {r2}
C2 x 0 {1/(6.283185307179586*r2*f2)}

* a load on the gate side, so that the loop is not unilateral at the break
Rg gate 0 20k

Vi x gate dc 0 ac 1
Ii 0 x dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
ac dec 20 1 1g
let vx = v(x)
let iv = i(vi)
wrdata lg_v.dat vx iv
alter vi acmag=0
alter ii acmag=1
ac dec 20 1 1g
let vx = v(x)
let iv = i(vi)
wrdata lg_i.dat vx iv
.endc
.end
