* ff_path_block: level_shift, ff_amp and load_tracker around the pass device
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.include ../spice/sizes.spice
.include ../spice/pass_device.spice
.include ../spice/level_shift.spice
.include ../spice/ff_amp.spice
.include ../spice/load_tracker.spice

.param vsupply=1.2 iload=10m active=1 gate0=0.6
.options method=gear reltol=1e-4 gmin=1e-15
.temp 27

* supply, reference and bias
vsrc vsrc 0 dc {vsupply} ac 1
rsrc vsrc vin 0.5
vref vrs 0 0.4
rref vrs vref 10k
ibias 0 vbn 1u
xbias vbn vbn 0 0 sg13_lv_nmos w=1u l=2u
ebna vbna 0 vbn 0 {active}

* bias-good rises at 50 us
vbg bgood 0 dc {vsupply} pwl(0 0 50u 0 50.1u {vsupply})
vbgb bgoodb 0 dc 0 pwl(0 {vsupply} 50u {vsupply} 50.1u 0)

* blocks, each with its own supply probe
vils vin vinls 0
viff vin vinff 0
vilt vin vinlt 0
xls vinls 0 vref vbn vbna bgood bgoodb well vp vq vpt level_shift
xff vinff 0 vp vq vtrk well vbn vbna ff_amp
xlt vinlt 0 vout vpt sense vtrk vbn vbna load_tracker

* pass device and the well junction of its own n-well (100 um x 60 um as at the top level)
vsense sense sensei 0
xpass vin gate vout well sensei pass_device
xwj well 0 ddnwpsub l=100u w=60u

* wire loads as at the top level
cwg gate 0 150f
cww well 0 100f
cwp vp 0 30f
cwq vq 0 30f
iq 0 vq dc 0 ac 0
cwt vtrk 0 20f
cws sense 0 20f

* gate held at the level that gives VOUT = 0.90 V; the 1 F holds it for ac and transient
bgate gdrv 0 v=max(0, min({vsupply}, {gate0}+20*(v(vout)-0.9)))
rgate gdrv gate 1
cgate gate 0 1
iload vout 0 {iload}
cout vout 0 50p

* hold nodes start near their settled levels
.nodeset v(xls.vint)={vsupply-0.55} v(vq)={vsupply-0.2} v(well)={vsupply-0.2} v(vpt)={vsupply-0.2}
.nodeset v(vp)={vsupply-0.2} v(xls.vx)=0.4 v(xls.vwg)={vsupply} v(vout)=0.9 v(gate)={gate0}

.control
* dc levels against load, active; the lightest load stands for no load (3 nA of replica current)
alterparam gate0=1.03
reset
alter iload dc=10u
op
let shift = v(vin) - v(well)
echo "dc active iload=10u vp=$&v(vp) vq=$&v(vq) well=$&v(well) vin_minus_well=$&shift vtrk=$&v(vtrk) vpt=$&v(vpt) vout=$&v(vout)"
set vp_light = "$&v(vp)"
let drop_light = v(vin) - v(vp)
set drop_light = "$&drop_light"
destroy all
alterparam gate0=0.88
reset
alter iload dc=0.5m
op
let shift = v(vin) - v(well)
echo "dc active iload=0.5m vp=$&v(vp) vq=$&v(vq) well=$&v(well) vin_minus_well=$&shift vtrk=$&v(vtrk) vpt=$&v(vpt) vout=$&v(vout)"
destroy all
alterparam gate0=0.852
reset
alter iload dc=1m
op
let shift = v(vin) - v(well)
echo "dc active iload=1m vp=$&v(vp) vq=$&v(vq) well=$&v(well) vin_minus_well=$&shift vtrk=$&v(vtrk) vpt=$&v(vpt) vout=$&v(vout)"
destroy all
alterparam gate0=0.725
reset
alter iload dc=10m
op
let shift = v(vin) - v(well)
echo "dc active iload=10m vp=$&v(vp) vq=$&v(vq) well=$&v(well) vin_minus_well=$&shift vtrk=$&v(vtrk) vpt=$&v(vpt) vout=$&v(vout)"
let vp_move = v(vp) - $vp_light
let drop_move = v(vin) - v(vp) - $drop_light
echo "vp_move_light_to_10ma=$&vp_move vin_minus_vp_move=$&drop_move"

* supply current of each block at the top of the active range
let ils = i(vils)
let iff = i(viff)
let ilt = i(vilt)
let isense = i(vsense)
echo "current active 10 mA: level_shift=$&ils ff_amp=$&iff load_tracker=$&ilt sense=$&isense"
destroy all

* feed-forward gain at 10 mA
ac dec 10 10 10meg
let k = mag(v(well)/v(vin))
meas ac k1k find k at=1k
meas ac k100k find k at=100k
let kratio = k100k/k1k
let kcorner = k1k/sqrt(2)
meas ac f3db when k=kcorner fall=1
echo "ac active k_1khz=$&k1k k_100khz=$&k100k ratio=$&kratio bandwidth=$&f3db"
destroy all

* VQ output impedance
alter vsrc ac=0
alter iq ac=1
ac dec 10 10 10meg
let zq = mag(v(vq))
meas ac zq100k find zq at=100k
echo "ac active vq_impedance_100khz=$&zq100k"
alter iq ac=0
alter vsrc ac=1
destroy all

* sleep: VBNA low, top of the sleep range
alterparam active=0
alterparam gate0=0.852
reset
alter iload dc=1m
op
let shift = v(vin) - v(well)
echo "dc sleep iload=1m vp=$&v(vp) vq=$&v(vq) well=$&v(well) vin_minus_well=$&shift vtrk=$&v(vtrk) vpt=$&v(vpt) vout=$&v(vout)"
let ils = i(vils)
let iff = i(viff)
let ilt = i(vilt)
let isense = i(vsense)
echo "current sleep 1 mA: level_shift=$&ils ff_amp=$&iff load_tracker=$&ilt sense=$&isense"
destroy all
ac dec 10 10 10meg
let k = mag(v(well)/v(vin))
meas ac k1k find k at=1k
meas ac k10k find k at=10k
meas ac k100k find k at=100k
let kcorner = k1k/sqrt(2)
meas ac f3db when k=kcorner fall=1
echo "ac sleep k_1khz=$&k1k k_10khz=$&k10k k_100khz=$&k100k bandwidth=$&f3db"
destroy all

* release at bias-good, active, 10 mA
alterparam active=1
alterparam gate0=0.725
reset
alter iload dc=10m
tran 20n 150u 0 20n
let shift = v(vin) - v(well)
meas tran shift_before find shift at=49u
meas tran shift_peak max shift from=50u to=150u
meas tran shift_end find shift at=150u
let settle_error = abs(shift - shift_end)
meas tran t_settle when settle_error=0.01 fall=last
echo "tran release: before=$&shift_before peak=$&shift_peak at150us=$&shift_end within_10mV_at=$&t_settle"
.endc
.end
