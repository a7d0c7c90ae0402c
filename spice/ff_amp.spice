* feed-forward amplifier
.subckt ff_amp VIN VSS VP VQ VTRK WELL VBN VBNA VM VMI
* VM is the gain network's tap and VMI the amplifier's (-) gate; the top level joins them,
* and the loop bench opens the amplifier's loop between them.

* gain network
* R2 of six units puts K near 6 at 10 mA, under the optimum of about 7 (ff_gain run);
* seven units gave no operating point at ss and 0 C and too little margin in sleep at ff
xr2a WELL VR2A VSS rppd w=0.5u l=393.5u
xr2b VR2A VR2B VSS rppd w=0.5u l=393.5u
xr2c VR2B VR2C VSS rppd w=0.5u l=393.5u
xr2d VR2C VR2D VSS rppd w=0.5u l=393.5u
xr2e VR2D VR2E VSS rppd w=0.5u l=393.5u
xr2f VR2E VM VSS rppd w=0.5u l=393.5u
xr1a VM VNR VSS rppd w=0.5u l=393.5u ; R1a, one unit
xrff VNR VTRK VQ VQ sg13_lv_pmos w=2u l=1u ; r_ff, tracker diode length, K near 6 at 10 mA
xrpar VNR VQ VSS rppd w=0.5u l=131u ; 67 kOhm, K near 5.5 at light load

* input pair
xinp VN1 VP VTL VSS sg13_lv_nmos w=2u l=2u ; VGS near 0.33 V for drain headroom
xinm VN0 VMI VTL VSS sg13_lv_nmos w=2u l=2u
xld VN0 VN0 VIN VIN sg13_lv_pmos w=20u l=0.5u ng=2 ; low VSG load
xlo VN1 VN0 VIN VIN sg13_lv_pmos w=20u l=0.5u ng=2 ; matches xld
xit1 VTL VBN ITS1 VSS sg13_lv_nmos w=1u l=2u ; 1/2 uA sleep tail
xit2 ITS1 VBN VSS VSS sg13_lv_nmos w=1u l=2u
xita VTL VBNA VSS VSS sg13_lv_nmos w=3u l=2u ng=3 ; 3 uA active

* output stage
xout WELL VN1 VIN VIN sg13_lv_pmos w=100u l=0.5u ng=10 ; 16 uA with 0.2 V across it
xos1 WELL VBN OSS1 VSS sg13_lv_nmos w=1u l=2u ; 1/2 uA sleep sink
xos2 OSS1 VBN VSS VSS sg13_lv_nmos w=1u l=2u
xosa WELL VBNA VSS VSS sg13_lv_nmos w=16u l=2u ng=16 ; 16 uA active

* Miller compensation
xrz VN1 VNZ VSS rppd w=0.5u l=79u ; 40 kOhm nulling
xcc VNZ WELL cap_cmim w=20u l=20u ; 0.6 pF, loop crossover near 1.2 MHz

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
xcud VCU VCU VIN VIN sg13_lv_pmos w=2u l=1u ; low VSG for pair headroom
xcum VEU VCU VIN VIN sg13_lv_pmos w=4u l=1u ng=2 ; twice the diode
xeu1 VEU VBN EUS1 VSS sg13_lv_nmos w=1u l=2u ; threshold, 1/8 uA
xeu2 EUS1 VBN EUS2 VSS sg13_lv_nmos w=1u l=2u
xeu3 EUS2 VBN EUS3 VSS sg13_lv_nmos w=1u l=2u
xeu4 EUS3 VBN EUS4 VSS sg13_lv_nmos w=1u l=2u
xeu5 EUS4 VBN EUS5 VSS sg13_lv_nmos w=1u l=2u
xeu6 EUS5 VBN EUS6 VSS sg13_lv_nmos w=1u l=2u
xeu7 EUS6 VBN EUS7 VSS sg13_lv_nmos w=1u l=2u
xeu8 EUS7 VBN VSS VSS sg13_lv_nmos w=1u l=2u
xeud VEU VEU VSS VSS sg13_lv_nmos w=1u l=1u ; takes the excess over threshold
xeum VPU VEU VSS VSS sg13_lv_nmos w=4u l=1u ng=4 ; gain of 4
xceu VEU VSS cap_cmim w=45u l=45u ; 3 pF, keeps the clamp loop inside the amplifier's bandwidth
xpud VPU VPU VIN VIN sg13_lv_pmos w=2u l=1u ; turns the sink into a source
xpum VM VPU VIN VIN sg13_lv_pmos w=2u l=1u ; into VM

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
xcld VCL VCL VIN VIN sg13_lv_pmos w=2u l=1u
xclm VEL VCL VIN VIN sg13_lv_pmos w=4u l=1u ng=2
xel1 VEL VBN ELS1 VSS sg13_lv_nmos w=1u l=2u ; threshold, 1/8 uA
xel2 ELS1 VBN ELS2 VSS sg13_lv_nmos w=1u l=2u
xel3 ELS2 VBN ELS3 VSS sg13_lv_nmos w=1u l=2u
xel4 ELS3 VBN ELS4 VSS sg13_lv_nmos w=1u l=2u
xel5 ELS4 VBN ELS5 VSS sg13_lv_nmos w=1u l=2u
xel6 ELS5 VBN ELS6 VSS sg13_lv_nmos w=1u l=2u
xel7 ELS6 VBN ELS7 VSS sg13_lv_nmos w=1u l=2u
xel8 ELS7 VBN VSS VSS sg13_lv_nmos w=1u l=2u
xeld VEL VEL VSS VSS sg13_lv_nmos w=1u l=1u
xelm VM VEL VSS VSS sg13_lv_nmos w=4u l=1u ng=4 ; out of VM
xcel VEL VSS cap_cmim w=45u l=45u
.ends ff_amp
