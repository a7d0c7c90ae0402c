* gate buffer: NMOS level shift and PMOS source follower driving the pass gate
.subckt gate_buffer VIN VSS EAOUT GATE VBN VBNA ACT

* Output window, closed loop at each corner's own supply and temperature (schematic). The
* PMOS follower's gate must span the first column, from 10 mA active to 10 uA in sleep, and
* the error amplifier holds its gain over the EAOUT ranges on the right.
*
*        follower gate    EAOUT, shifted   55 dB, active    45 dB, sleep
*   ss   0.13 to 0.42 V   0.36 to 0.65 V   0.26 to 0.91 V   0.12 to 1.02 V
*   tt   0.35 to 0.66 V   0.52 to 0.84 V   0.29 to 0.93 V   0.13 to 1.06 V
*   ff   0.68 to 0.98 V   0.79 to 1.10 V   0.35 to 1.00 V   0.15 to 1.14 V
*
* Without a shift the ss column starts 0.13 V under the window. The shift must exceed 0.14 V
* at ss and 10 mA and stay under about 0.19 V at ff and 0.5 mA (EAOUT up to 1.05 V for 45 dB).
* A short, wide NMOS in weak inversion gives 0.22 V and 0.13 V there, because its threshold
* falls from ss and 0 C to ff and 85 C by more than its body effect adds back at the higher
* source voltage. At ff and 0.5 mA EAOUT sits at 0.99 V, where the gain is still 56 dB.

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
* The leg is cut by ACT together with the active follower fingers below. Left to fade with
* VBNA over 2 us, the pull-up held GATE up alone after the fingers had left, and VOUT dipped
* by 270 mV when the range went to sleep (range_change, tt). Minimum size is enough for 1.9 uA.
xpas pac ACT pacs VSS sg13_lv_nmos w=1u l=0.13u
xnba1 pacs VBNA VSS VSS sg13_lv_nmos w=1u l=2u
xnba2 pacs VBNA VSS VSS sg13_lv_nmos w=1u l=8u
xnba3 pacs VBNA VSS VSS sg13_lv_nmos w=1u l=8u
xpad  pac pac VIN VIN sg13_lv_pmos w=1u l=1u
xpua  GATE pac VIN VIN sg13_lv_pmos w=10u l=1u ng=10

* level shift, EAOUT one NMOS VGS above the PMOS follower's gate
* 40/0.5 um at 1.5 uA (0.5 uA in sleep) runs deep in weak inversion; L = 0.5 um spreads
* the threshold over the corners more than longer devices do
xsf  VIN EAOUT shifted VSS sg13_lv_nmos w=40u l=0.5u ng=4
* sleep sink, half of IBIAS from two units in series
* 0.5 uA keeps the shift small at ff in sleep, and with the active unit below puts the
* shift's pole near 30 MHz in the active range and 10 MHz in sleep
xsns1 shifted VBN ss1 VSS sg13_lv_nmos w=1u l=2u
xsns2 ss1 VBN VSS VSS sg13_lv_nmos w=1u l=2u
* active sink, one unit more
xsna shifted VBNA VSS VSS sg13_lv_nmos w=1u l=2u

* follower, own well on GATE
* the active fingers join through a drain switch, fifteen to one like the current,
* so the current density and VSG stay put across a range change (0.36 uA/um in both
* finger groups in the active range, 0.27 uA/um in sleep, at tt)
xfs  GATE shifted fsd GATE sg13_lv_pmos w={buf_w/15} l=0.25u ng=1
* always-on switch, the sleep fingers' copy of the active fingers' drain drop
xfss fsd VIN VSS VSS sg13_lv_nmos w=2u l=0.13u
xfa  GATE shifted fad GATE sg13_lv_pmos w={buf_w} l=0.25u ng=10
* wide, so its drop at 19 uA stays a few millivolts
xfas fad ACT VSS VSS sg13_lv_nmos w=20u l=0.13u ng=4

.ends gate_buffer
