* gate buffer: PMOS source follower driving the pass gate
.subckt gate_buffer VIN VSS EAOUT GATE VBN VBNA ACT

* sleep pull-up: eighth-unit diode, eight times, about 1 uA
xnbs1 psl VBN ps1 VSS sg13_lv_nmos w=1u l=2u
xnbs2 ps1 VBN ps2 VSS sg13_lv_nmos w=1u l=2u
xnbs3 ps2 VBN ps3 VSS sg13_lv_nmos w=1u l=2u
xnbs4 ps3 VBN ps4 VSS sg13_lv_nmos w=1u l=2u
xnbs5 ps4 VBN ps5 VSS sg13_lv_nmos w=1u l=2u
xnbs6 ps5 VBN ps6 VSS sg13_lv_nmos w=1u l=2u
xnbs7 ps6 VBN ps7 VSS sg13_lv_nmos w=1u l=2u
xnbs8 ps7 VBN VSS VSS sg13_lv_nmos w=1u l=2u
xpsd  psl psl VIN VIN sg13_lv_pmos w=1u l=1u
xpus  GATE psl VIN VIN sg13_lv_pmos w=8u l=1u ng=8

* active pull-up: about 1.9 uA diode, ten times, 19 uA more
* The two L = 8 um units take about 0.4 uA each, not 0.25 uA, because the lv NMOS
* threshold falls with length. With VBNA at 0 V in sleep the diode rises to VIN and the leg is off.
xnba1 pac VBNA VSS VSS sg13_lv_nmos w=1u l=2u
xnba2 pac VBNA VSS VSS sg13_lv_nmos w=1u l=8u
xnba3 pac VBNA VSS VSS sg13_lv_nmos w=1u l=8u
xpad  pac pac VIN VIN sg13_lv_pmos w=1u l=1u
xpua  GATE pac VIN VIN sg13_lv_pmos w=10u l=1u ng=10

* follower, own well on GATE
* the active fingers join through a drain switch, fifteen to one like the current,
* so the current density and VSG stay put across a range change (0.36 uA/um in both
* finger groups in the active range, 0.27 uA/um in sleep, at tt)
xfs  GATE EAOUT fsd GATE sg13_lv_pmos w={buf_w/15} l=0.25u ng=1
* always-on switch, the sleep fingers' copy of the active fingers' drain drop
xfss fsd VIN VSS VSS sg13_lv_nmos w=2u l=0.13u
xfa  GATE EAOUT fad GATE sg13_lv_pmos w={buf_w} l=0.25u ng=10
* wide, so its drop at 19 uA stays a few millivolts
xfas fad ACT VSS VSS sg13_lv_nmos w=20u l=0.13u ng=4

.ends gate_buffer
