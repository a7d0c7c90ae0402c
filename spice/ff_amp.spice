* feed-forward amplifier
.subckt ff_amp VIN VSS VP VQ VTRK WELL VBN VBNA VM VMI
* VM is the gain network's tap and VMI the amplifier's (-) gate; the top level joins them,
* and the loop bench opens the amplifier's loop between them.

* gain network, K = 1 + R2 / (R1a + r_T + r_ff || R_par)
* Every resistor is the same 200 kOhm unit, so the units can be interleaved.
* The pass device's optimum K is about a fifth lower at ff and 85 C than at ss and 0 C.
* r_T is a triode PMOS biased near weak inversion from a fixed current, so its resistance
* rises with temperature against the rppd units and K follows the optimum over the corners.
xr2a WELL VR2A VSS rppd w=0.5u l=393.5u ; R2, seven units
xr2b VR2A VR2B VSS rppd w=0.5u l=393.5u
xr2c VR2B VR2C VSS rppd w=0.5u l=393.5u
xr2d VR2C VR2D VSS rppd w=0.5u l=393.5u
xr2e VR2D VR2E VSS rppd w=0.5u l=393.5u
xr2f VR2E VR2F VSS rppd w=0.5u l=393.5u
xr2g VR2F VM VSS rppd w=0.5u l=393.5u
xcf WELL VM cap_cmim w=4.5u l=4.5u ; 30 fF, cancels the network's own pole near the crossover
xr1a VM VNT VSS rppd w=0.5u l=393.5u ; R1a, three units in parallel
xr1b VM VNT VSS rppd w=0.5u l=393.5u
xr1c VM VNT VSS rppd w=0.5u l=393.5u
xrt VNT VTB VNR VQ sg13_lv_pmos w=8u l=4u ng=2 ; r_T, twice xtd, about 150 kOhm at tt
xrff VNR VTRK VQ VQ sg13_lv_pmos w=16u l=1u ng=4 ; r_ff, tracker diode length, sets K's rise with load
xrp1 VNR VQ VSS rppd w=0.5u l=393.5u ; R_par, two units in parallel, bounds K at light load
xrp2 VNR VQ VSS rppd w=0.5u l=393.5u

* r_T gate, one VSG below VQ at 1/8 uA
xtd VTB VTB VQ VQ sg13_lv_pmos w=4u l=4u ; moderate inversion at 1/8 uA, long for matching
xtb1 VTB VBN TBS1 VSS sg13_lv_nmos w=1u l=2u ; 1/8 uA
xtb2 TBS1 VBN TBS2 VSS sg13_lv_nmos w=1u l=2u
xtb3 TBS2 VBN TBS3 VSS sg13_lv_nmos w=1u l=2u
xtb4 TBS3 VBN TBS4 VSS sg13_lv_nmos w=1u l=2u
xtb5 TBS4 VBN TBS5 VSS sg13_lv_nmos w=1u l=2u
xtb6 TBS5 VBN TBS6 VSS sg13_lv_nmos w=1u l=2u
xtb7 TBS6 VBN TBS7 VSS sg13_lv_nmos w=1u l=2u
xtb8 TBS7 VBN VSS VSS sg13_lv_nmos w=1u l=2u

* input pair
xinp VN1 VP VTL VSS sg13_lv_nmos w=2u l=2u ; VGS near 0.33 V for drain headroom
xinm VN0 VMI VTL VSS sg13_lv_nmos w=2u l=2u
xld VN0 VN0 VIN VIN sg13_lv_pmos w=20u l=0.5u ng=2 ; low VSG load
xlo VN1 VN0 VIN VIN sg13_lv_pmos w=20u l=0.5u ng=2 ; matches xld
xit1 VTL VBN ITS1 VSS sg13_lv_nmos w=1u l=2u ; 1/2 uA of the 3/4 uA sleep tail
xit2 ITS1 VBN VSS VSS sg13_lv_nmos w=1u l=2u
xit3 VTL VBN ITS3 VSS sg13_lv_nmos w=1u l=2u ; 1/4 uA, keeps K flat to 100 kHz in sleep
xit4 ITS3 VBN ITS4 VSS sg13_lv_nmos w=1u l=2u
xit5 ITS4 VBN ITS5 VSS sg13_lv_nmos w=1u l=2u
xit6 ITS5 VBN VSS VSS sg13_lv_nmos w=1u l=2u
xita VTL VBNA VSS VSS sg13_lv_nmos w=3u l=2u ng=3 ; 3 uA active

* output stage
xout WELL VN1 VIN VIN sg13_lv_pmos w=100u l=0.5u ng=10 ; 16 uA with 0.2 V across it
xos1 WELL VBN OSS1 VSS sg13_lv_nmos w=1u l=2u ; 1/2 uA sleep sink
xos2 OSS1 VBN VSS VSS sg13_lv_nmos w=1u l=2u
xosa WELL VBNA VSS VSS sg13_lv_nmos w=16u l=2u ng=16 ; 16 uA active

* Miller compensation
xrz VN1 VNZ VSS rppd w=0.5u l=393.5u ; one 200 kOhm unit, zero near 1.5 MHz, keeps the sleep margin with bcs capacitors
xcc VNZ WELL cap_cmim w=19.1u l=19.1u ; 0.55 pF, sleep margin above 50 deg at tt, ss and ff

* clamp thresholds, a PMOS line at 1/16 uA a unit
xcb1 VCB VBN CBS1 VSS sg13_lv_nmos w=1u l=2u ; 1/8 uA
xcb2 CBS1 VBN CBS2 VSS sg13_lv_nmos w=1u l=2u
xcb3 CBS2 VBN CBS3 VSS sg13_lv_nmos w=1u l=2u
xcb4 CBS3 VBN CBS4 VSS sg13_lv_nmos w=1u l=2u
xcb5 CBS4 VBN CBS5 VSS sg13_lv_nmos w=1u l=2u
xcb6 CBS5 VBN CBS6 VSS sg13_lv_nmos w=1u l=2u
xcb7 CBS6 VBN CBS7 VSS sg13_lv_nmos w=1u l=2u
xcb8 CBS7 VBN VSS VSS sg13_lv_nmos w=1u l=2u
xcbd VCB VCB VIN VIN sg13_lv_pmos w=2u l=2u ng=2 ; two units

* Each clamp subtracts half its tail from its pair's small side before any current reaches VM.
* Once the lower clamp engages it closes a second loop around the amplifier, through VM, with
* about ten times the gain; left fast, that loop oscillated near 2 MHz after a 50 mV supply drop.
* Below the threshold the small side cannot fill the PMOS threshold source, so the output
* mirror's diode sits at VSG = 0 and the clamp adds no conductance to the gain network.
* A clamp output that leaks into VM at 85 C acts as a conductance across R2 and can halve K.

* upper clamp, WELL above VP by 8:1
xcua VCU WELL VCUT VSS sg13_lv_nmos w=1u l=4u ; 8:1 puts the threshold near 75 mV
xcub VIN VP VCUT VSS sg13_lv_nmos w=8u l=4u ng=8
xcu1 VCUT VBN CUS1 VSS sg13_lv_nmos w=1u l=2u ; 1/8 uA tail
xcu2 CUS1 VBN CUS2 VSS sg13_lv_nmos w=1u l=2u
xcu3 CUS2 VBN CUS3 VSS sg13_lv_nmos w=1u l=2u
xcu4 CUS3 VBN CUS4 VSS sg13_lv_nmos w=1u l=2u
xcu5 CUS4 VBN CUS5 VSS sg13_lv_nmos w=1u l=2u
xcu6 CUS5 VBN CUS6 VSS sg13_lv_nmos w=1u l=2u
xcu7 CUS6 VBN CUS7 VSS sg13_lv_nmos w=1u l=2u
xcu8 CUS7 VBN VSS VSS sg13_lv_nmos w=1u l=2u
xcut VCU VCB VIN VIN sg13_lv_pmos w=1u l=2u ; threshold, half the tail
xcud VCU VCU VIN VIN sg13_lv_pmos w=1u l=1u ; takes the excess over threshold
xcuo VM VCU VIN VIN sg13_lv_pmos w=4u l=1u ng=4 ; 4:1, at most 1/4 uA into VM

* lower clamp, WELL below VP by 8:1
xcla VIN WELL VCLT VSS sg13_lv_nmos w=8u l=4u ng=8 ; mirror image of the upper clamp
xclb VCL VP VCLT VSS sg13_lv_nmos w=1u l=4u
xcl1 VCLT VBN CLS1 VSS sg13_lv_nmos w=1u l=2u ; 1/8 uA tail
xcl2 CLS1 VBN CLS2 VSS sg13_lv_nmos w=1u l=2u
xcl3 CLS2 VBN CLS3 VSS sg13_lv_nmos w=1u l=2u
xcl4 CLS3 VBN CLS4 VSS sg13_lv_nmos w=1u l=2u
xcl5 CLS4 VBN CLS5 VSS sg13_lv_nmos w=1u l=2u
xcl6 CLS5 VBN CLS6 VSS sg13_lv_nmos w=1u l=2u
xcl7 CLS6 VBN CLS7 VSS sg13_lv_nmos w=1u l=2u
xcl8 CLS7 VBN VSS VSS sg13_lv_nmos w=1u l=2u
xclt VCL VCB VIN VIN sg13_lv_pmos w=1u l=2u ; threshold, half the tail
xcld VCL VCL VIN VIN sg13_lv_pmos w=1u l=1u ; takes the excess over threshold
xclm VEL VCL VIN VIN sg13_lv_pmos w=4u l=1u ng=4 ; 4:1
xccl VCL VIN cap_cmim w=51.6u l=51.6u ; 4 pF, the engaged clamp's loop pole near 80 kHz, under the amplifier's crossover
xeld VEL VEL VSS VSS sg13_lv_nmos w=0.15u l=8u ; narrow and long, leaks 2 nA at 85 C
xelo VM VEL VSS VSS sg13_lv_nmos w=0.15u l=8u ; out of VM, matches xeld
.ends ff_amp
