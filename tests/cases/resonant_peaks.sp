Two resonant peaks as a stand-in for a supply rejection that falls below 0 dB
* Each peak is a series RLC band-pass (Q = L w0 / R) scaled by its gain, so that the output
* exceeds the input where gain |H| > 1.
.param f1=100k
.param g1=2
.param q1=1
.param f2=10meg
.param g2=0
.param q2=1

Vin in 0 dc 0 ac 1
L1 in a1 {q1/(2*3.14159265358979*f1)}
C1 a1 b1 {1/(2*3.14159265358979*f1*q1)}
R1 b1 0 1
L2 in a2 {q2/(2*3.14159265358979*f2)}
C2 a2 b2 {1/(2*3.14159265358979*f2*q2)}
R2 b2 0 1
* a small floor keeps |vout| above zero far from both peaks
Eout out 0 vol='{g1}*v(b1) + {g2}*v(b2) + 1e-3*v(in)'

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
ac dec 100 3 30meg
let vin = v(in)
let vout = v(out)
wrdata psrr.dat vin vout
.endc
.end
