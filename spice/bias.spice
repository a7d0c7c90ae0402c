* bias: IBIAS mirror lines, range switching and bias-good
.subckt bias VIN VSS IBIAS RANGE VBN VBNA ACT BGOOD BGOODB

* IBIAS diode, the unit that every block's sinks copy
xdia IBIAS IBIAS VSS VSS sg13_lv_nmos w=1u l=2u
* gate line filter against RANGE and supply kicks; 4 pF holds VBN while VBNA charges from it
xrf  IBIAS VBN VSS rppd w=1u l=100u
xcf  VBN VSS cap_cmim w=51.6u l=51.6u

* range gates, long channels for low shoot-through
* The active legs join only once BGOOD is up, so during the supply ramp every block runs on
* its sleep current and the feed-forward amplifier's 16 uA sink cannot pull the well down
* before its output device has the headroom to hold it.
xi1p rangeb RANGE VIN VIN sg13_lv_pmos w=0.5u l=0.5u
xi1q rangeb BGOOD VIN VIN sg13_lv_pmos w=0.5u l=0.5u
xi1n rangeb RANGE rgs VSS sg13_lv_nmos w=0.5u l=0.5u
xi1m rgs BGOOD VSS VSS sg13_lv_nmos w=0.5u l=0.5u
xi2p ACT rangeb VIN VIN sg13_lv_pmos w=0.5u l=0.5u
xi2n ACT rangeb VSS VSS sg13_lv_nmos w=0.5u l=0.5u

* active line: a transmission gate from VBN, and a pull-down in sleep
* Long channels and 1 pF make VBNA move over about 2 us, so the active legs join and
* leave slowly enough for every loop to follow a range change.
xtn VBN ACT VBNA VSS sg13_lv_nmos w=0.15u l=30u
xtp VBN rangeb VBNA VIN sg13_lv_pmos w=0.15u l=30u
xpd VBNA rangeb VSS VSS sg13_lv_nmos w=0.15u l=8u
xca VBNA VSS cap_cmim w=25.8u l=25.8u

* bias-good ramp: an eighth of IBIAS into 8 pF crosses VIN/2 in about 40 us
xbn1 bgl VBN bg1 VSS sg13_lv_nmos w=1u l=2u
xbn2 bg1 VBN bg2 VSS sg13_lv_nmos w=1u l=2u
xbn3 bg2 VBN bg3 VSS sg13_lv_nmos w=1u l=2u
xbn4 bg3 VBN bg4 VSS sg13_lv_nmos w=1u l=2u
xbn5 bg4 VBN bg5 VSS sg13_lv_nmos w=1u l=2u
xbn6 bg5 VBN bg6 VSS sg13_lv_nmos w=1u l=2u
xbn7 bg6 VBN bg7 VSS sg13_lv_nmos w=1u l=2u
xbn8 bg7 VBN VSS VSS sg13_lv_nmos w=1u l=2u
xbd bgl bgl VIN VIN sg13_lv_pmos w=1u l=1u
xbs ramp bgl VIN VIN sg13_lv_pmos w=1u l=1u
xbc ramp VSS cap_cmim w=73u l=73u

* two inverters square the ramp
xg1p BGOODB ramp VIN VIN sg13_lv_pmos w=0.5u l=1u
xg1n BGOODB ramp VSS VSS sg13_lv_nmos w=0.5u l=1u
xg2p BGOOD BGOODB VIN VIN sg13_lv_pmos w=0.5u l=0.5u
xg2n BGOOD BGOODB VSS VSS sg13_lv_nmos w=0.5u l=0.5u

.ends bias
