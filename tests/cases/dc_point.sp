Operating point as the ac benches write it, with known VOUT, well shift and bias-good
.param rtop=100
.param bgood_level=1.2

* VOUT = 1.2 V - rtop * 3 mA, so rtop = 100 gives 0.90 V
Vin vin 0 1.2
Rtop vin vout {rtop}
Iload vout 0 3m

* WELL = 1.2 V - 200 Ohm * 1 mA, a shift of 0.20 V
Rwell vin well 200
Iwell well 0 1m

Vbgood bgood 0 {bgood_level}

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
dc iload 3m 3m 1m
let vout = v(vout)
let vin = v(vin)
let well = v(well)
let bgood = v(bgood)
wrdata dc_point.dat vout vin well bgood
.endc
.end
