* sizes for the CDL converter's tests
.param fingers = 12
.param unit_w = 2.5u
.param long_l = {2*unit_w}
