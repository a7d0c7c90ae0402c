Two-pole loop broken by the Tian probe on its gate side
.param gm1=1m
.param r1=100k
.param f1=1k
.param gm2=1m
.param r2=10k
.param f2=1meg
.param polarity=1

* inverting first stage, gate input at x
G1 a 0 x 0 {gm1}
R1 a 0 {r1}
C1 a 0 {1/(6.283185307179586*r1*f1)}

* second stage drives the loop back to x through the probe
G2 0 drive a 0 {polarity*gm2}
R2 drive 0 {r2}
C2 drive 0 {1/(6.283185307179586*r2*f2)}

* Tian probe as documented in abidingrail/post.py
Vi x drive dc 0 ac 1
Ii 0 x dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
ac dec 20 1 1g
let vx = v(x)
let iv = i(vi)
let vdrive = v(drive)
wrdata lg_v.dat vx iv
wrdata inject.dat vx vdrive
alter vi acmag=0
alter ii acmag=1
ac dec 20 1 1g
let vx = v(x)
let iv = i(vi)
wrdata lg_i.dat vx iv
.endc
.end
