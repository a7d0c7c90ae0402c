* pass device with its load-current replica
.subckt pass_device VIN GATE VOUT WELL SENSE

* pass PMOS, 10 um fingers at minimum length
* pass_ng carries 10 mA at VSG = 0.58 V and VSD = 0.21 V at ss, 0 C, with 20 % spare
xmain VOUT GATE VIN WELL sg13_lv_pmos w={pass_ng*10u} l=0.13u ng={pass_ng}

* sense replica, 1 : about 3000, same gate, source and well
xsense SENSE GATE VIN WELL sg13_lv_pmos w={sense_w} l=0.13u ng=1

.ends pass_device
