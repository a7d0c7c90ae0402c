* pass device of known values for the model bench: the model's own current equation with
* Is 2 mA, Vt 0.40 V, n 1.25, eta 0.18, Vsat 60 mV, lambda 1.3 /V at 27 C, and known caps
.subckt pass_device VIN GATE VOUT WELL SENSE LEAK
.param ut=0.0258520
bid VIN VOUT i=2m*pow(max((v(vin)-v(gate)-0.40+0.18*(v(vin)-v(well)))/(2*1.25*ut),0)+ln(1+exp(-abs((v(vin)-v(gate)-0.40+0.18*(v(vin)-v(well)))/(2*1.25*ut)))),2)*tanh((v(vin)-v(vout))/0.06)*(1+1.3*(v(vin)-v(vout)))
cgs GATE VIN 1p
cgd GATE VOUT 0.5p
csb VIN WELL 1.2p
cdb VOUT WELL 0.6p
rsense SENSE 0 1g
rleak LEAK 0 1g
.ends pass_device
.subckt bleeder VSS VOUT LEAK
ibleed VOUT VSS 1u
.ends bleeder
.subckt load_tracker VIN VSS VOUT VPT SENSE VTRK VBN VBNA
rtrk VTRK VSS 1meg
.ends load_tracker
