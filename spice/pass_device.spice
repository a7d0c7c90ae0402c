* pass device with its load-current replica and the bleeder's dummy, in one n-well
.include sizes.spice
.subckt pass_device VIN GATE VOUT WELL SENSE LEAK

* pass PMOS, 10 um fingers at minimum length
* pass_ng carries 10 mA at VSG = 0.58 V and VSD = 0.21 V at ss, 0 C, with 20 % spare
xmain VOUT GATE VIN WELL sg13_lv_pmos w={pass_ng*10u} l=0.13u ng={pass_ng}

* sense replica, 1 : about 3000, same gate, source and well
xsense SENSE GATE VIN WELL sg13_lv_pmos w={sense_w} l=0.13u ng=1

* bleeder's dummy, one twentieth of the pass device, gate on source, well on WELL
xleak LEAK VIN VIN WELL sg13_lv_pmos w={floor(pass_ng/20)*10u} l=0.13u ng={floor(pass_ng/20)}

* Dummy fingers of the layout, at the ends of every row and on each side of the replica.
* Their gate, source and drain share a net, but the well is a fourth net, so the kit's LVS
* keeps them as devices. They add only junction and overlap capacitance to VIN, SENSE and WELL.
xdvin VIN VIN VIN WELL sg13_lv_pmos w=160u l=0.13u ng=16 ; two a row, seven rows, two more where the replica splits its row
xdvins VIN VIN VIN WELL sg13_lv_pmos w={sense_w} l=0.13u ng=1 ; replica, source side
xdsense SENSE SENSE SENSE WELL sg13_lv_pmos w={sense_w} l=0.13u ng=1 ; replica, drain side

.ends pass_device
