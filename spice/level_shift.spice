* level shift, well servo and its followers
.subckt level_shift VIN VSS VREF VBN VBNA BGOOD BGOODB WELL VP VQ VPT VG VGI VXQ VXQI VXT VXTI
* Each inner loop is opened for its bench between a driven node and the gate it drives
* (VG and VGI, VXQ and VXQI, VXT and VXTI); the top level joins each pair.

* VREF across R_a, same current through R_b
xra1 VX VRA VSS rppd w=1u l=787u ; R_a, two 200 kOhm units, 1 um wide for matching
xra2 VRA VSS VSS rppd w=1u l=787u
xrb VIN VP VSS rppd w=1u l=787u ; R_b, one unit
xsink VP VGI VX VSS sg13_lv_nmos w=1u l=4u ; VG one VGS above VX, near the load diode at ss

* VP error amplifier
xera VRD VREF VRT VSS sg13_lv_nmos w=4u l=8u ; low VGS leaves the tail 0.2 V, long against the drains' mismatch
xerb VG VX VRT VSS sg13_lv_nmos w=4u l=8u
xerla VRD VRD VIN VIN sg13_lv_pmos w=2u l=4u ; long for gain
xerlb VG VRD VIN VIN sg13_lv_pmos w=2u l=4u
xer1 VRT VBN ERS1 VSS sg13_lv_nmos w=1u l=4u ; about 1/13 uA tail
xer2 ERS1 VBN ERS2 VSS sg13_lv_nmos w=1u l=4u
xer3 ERS2 VBN ERS3 VSS sg13_lv_nmos w=1u l=4u
xer4 ERS3 VBN ERS4 VSS sg13_lv_nmos w=1u l=4u
xer5 ERS4 VBN ERS5 VSS sg13_lv_nmos w=1u l=4u
xer6 ERS5 VBN ERS6 VSS sg13_lv_nmos w=1u l=4u
xer7 ERS6 VBN ERS7 VSS sg13_lv_nmos w=1u l=4u
xer8 ERS7 VBN VSS VSS sg13_lv_nmos w=1u l=4u
xcvg VG VSS cap_cmim w=26u l=26u ; 1 pF dominant pole

* servo transconductor
xsa SDA WELL STL VSS sg13_lv_nmos w=16u l=4u ng=4 ; 64 um2 a side, 1 mV offset
xsb SDB VP STL VSS sg13_lv_nmos w=16u l=4u ng=4
xsv1 STL VBN SVS1 VSS sg13_lv_nmos w=1u l=2u ; 1/8 uA tail
xsv2 SVS1 VBN SVS2 VSS sg13_lv_nmos w=1u l=2u
xsv3 SVS2 VBN SVS3 VSS sg13_lv_nmos w=1u l=2u
xsv4 SVS3 VBN SVS4 VSS sg13_lv_nmos w=1u l=2u
xsv5 SVS4 VBN SVS5 VSS sg13_lv_nmos w=1u l=2u
xsv6 SVS5 VBN SVS6 VSS sg13_lv_nmos w=1u l=2u
xsv7 SVS6 VBN SVS7 VSS sg13_lv_nmos w=1u l=2u
xsv8 SVS7 VBN VSS VSS sg13_lv_nmos w=1u l=2u

* servo output, divided by 1000 in the last PMOS mirror of each side
* Both sides carry the whole 1/16 uA of their half of the pair down to the last mirror, so the
* NMOS mirror runs far above its leakage at 85 C. The source side (xspa, xspo) and the sink
* side (xsdr, xsdo) use the same two geometries, so the ratio's spread over the corners only
* moves the servo's corner and not the well.
xspa SDA SDA VIN VIN sg13_lv_pmos w=32u l=2u ng=8 ; VSG above 0.1 V at ff, 85 C, so the diode stays saturated
xspo VINT SDA VIN VIN sg13_lv_pmos w=0.5u l=32u ; 1/1000 of the diode, 16 um2 for matching
xspb SDB SDB VIN VIN sg13_lv_pmos w=32u l=2u ng=8 ; as xspa
xspc SNB SDB VIN VIN sg13_lv_pmos w=32u l=2u ng=8 ; 1:1 into the NMOS mirror
xsnb SNB SNB VSS VSS sg13_lv_nmos w=1u l=32u ng=2 ; long narrow fingers, drain voltage moves it 8 % at ff
xsnc SGD SNB VSS VSS sg13_lv_nmos w=1u l=32u ng=2
xsdr SGD SGD VIC VIC sg13_lv_pmos w=32u l=2u ng=8 ; as xspa, well on source
xsdo VSS SGD VINT VINT sg13_lv_pmos w=0.5u l=32u ; matches xspo
xcint1 VINT VSS cap_cmim w=38.5u l=115.5u ; 20 pF in all three, servo loop crossover near 150 Hz
xcint2 VINT VSS cap_cmim w=38.5u l=115.5u ; three units, as the kit's MIM is 5625 um2 at most
xcint3 VINT VSS cap_cmim w=38.5u l=115.5u

* VIC, one VSG below VQ like VINT
xvic VIC VIC VQ VQ sg13_lv_pmos w=3u l=2u ng=3 ; xfq's unit, one more for xsdr's 1/16 uA
xvc1 VIC VBN VCS1 VSS sg13_lv_nmos w=1u l=2u ; as the xfq sink
xvc2 VCS1 VBN VCS2 VSS sg13_lv_nmos w=1u l=2u
xvc3 VCS2 VBN VCS3 VSS sg13_lv_nmos w=1u l=2u
xvc4 VCS3 VBN VCS4 VSS sg13_lv_nmos w=1u l=2u
xvc5 VCS4 VBN VCS5 VSS sg13_lv_nmos w=1u l=2u
xvc6 VCS5 VBN VCS6 VSS sg13_lv_nmos w=1u l=2u
xvc7 VCS6 VBN VCS7 VSS sg13_lv_nmos w=1u l=2u
xvc8 VCS7 VBN VSS VSS sg13_lv_nmos w=1u l=2u

* VQ flipped voltage follower
xfq VXQ VINT VQ VQ sg13_lv_pmos w=2u l=2u ng=2 ; well on its source, VIN in the well would reach VQ; VIC copies its VSG
xfqo VQ VXQI VIN VIN sg13_lv_pmos w=1u l=2u ; VSG of 0.3 V or more keeps xfq saturated at ff, 85 C
xfq1 VXQ VBN FQS1 VSS sg13_lv_nmos w=1u l=2u ; 1/8 uA, fixed in both ranges
xfq2 FQS1 VBN FQS2 VSS sg13_lv_nmos w=1u l=2u
xfq3 FQS2 VBN FQS3 VSS sg13_lv_nmos w=1u l=2u
xfq4 FQS3 VBN FQS4 VSS sg13_lv_nmos w=1u l=2u
xfq5 FQS4 VBN FQS5 VSS sg13_lv_nmos w=1u l=2u
xfq6 FQS5 VBN FQS6 VSS sg13_lv_nmos w=1u l=2u
xfq7 FQS6 VBN FQS7 VSS sg13_lv_nmos w=1u l=2u
xfq8 FQS7 VBN VSS VSS sg13_lv_nmos w=1u l=2u
xfqa VQ VBNA VSS VSS sg13_lv_nmos w=1u l=2u ; active only, more gm at VQ
xcxq VXQZ VIN cap_cmim w=8u l=8u ; 0.1 pF, dominant pole of the follower loop
xrxa VXQ VXQY VSS rppd w=0.5u l=393.5u ; 400 kOhm in two units, zero near 4 MHz against VQ's own pole
xrxb VXQY VXQZ VSS rppd w=0.5u l=393.5u

* VPT follower for the tracker diode
xft VXT VINT VPT VPT sg13_lv_pmos w=2u l=2u ng=2 ; matched to xfq
xfto VPT VXTI VIN VIN sg13_lv_pmos w=1u l=2u ; sources the tracker diode current
xft1 VXT VBN FTS1 VSS sg13_lv_nmos w=1u l=2u ; 1/8 uA, as xfq
xft2 FTS1 VBN FTS2 VSS sg13_lv_nmos w=1u l=2u
xft3 FTS2 VBN FTS3 VSS sg13_lv_nmos w=1u l=2u
xft4 FTS3 VBN FTS4 VSS sg13_lv_nmos w=1u l=2u
xft5 FTS4 VBN FTS5 VSS sg13_lv_nmos w=1u l=2u
xft6 FTS5 VBN FTS6 VSS sg13_lv_nmos w=1u l=2u
xft7 FTS6 VBN FTS7 VSS sg13_lv_nmos w=1u l=2u
xft8 FTS7 VBN VSS VSS sg13_lv_nmos w=1u l=2u
xcxt VXT VIN cap_cmim w=8u l=8u ; 0.1 pF

* VQ preset until BGOOD
* A mirrored OTA forces VQ to VP through VINT, because VINT sits one VSG below VQ
* and an NMOS pair at the VP level cannot pull its own output that low.
xaa VAD VP VAT VSS sg13_lv_nmos w=2u l=4u ; long pair for low offset
xab VBD VQ VAT VSS sg13_lv_nmos w=2u l=4u
xaen VAT BGOODB VAU VSS sg13_lv_nmos w=1u l=0.5u ; enable
xat VAU VBN VSS VSS sg13_lv_nmos w=1u l=2u ; 1 uA during preset only
xada VAD VAD VIN VIN sg13_lv_pmos w=4u l=4u ; long mirrors for low offset
xadb VBD VBD VIN VIN sg13_lv_pmos w=4u l=4u
xaso VAO VAD VIN VIN sg13_lv_pmos w=4u l=4u
xabm VAC VBD VIN VIN sg13_lv_pmos w=4u l=4u
xacd VAC VAC VSS VSS sg13_lv_nmos w=0.15u l=8u ; VGS near VINT, so both mirror drains sit alike
xaco VAO VAC VSS VSS sg13_lv_nmos w=0.15u l=8u
xaoa VAD BGOODB VIN VIN sg13_lv_pmos w=0.5u l=0.13u ; mirrors off after preset
xaob VBD BGOODB VIN VIN sg13_lv_pmos w=0.5u l=0.13u
xaoc VAC BGOOD VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xaop VAO BGOODB VIN VIN sg13_lv_pmos w=0.5u l=0.13u ; parks VAO at VIN, so xasw sits at VGS = -VINT
xasw VAO BGOODB VINT VSS sg13_lv_nmos w=0.3u l=0.5u

* WELL held at VIN until BGOOD
* The pull-up only keeps the well from floating before the bias is up. It is weak, so that
* ff_amp holds the well near VP against it once biased, and its release at BGOOD is small.
xwsw WELL BGOOD VIN VIN sg13_lv_pmos w=0.15u l=4u
* The pull-up conducts only once VIN passes its threshold, so early in the supply ramp the
* well lagged VIN by 0.28 V at ss and 0 C. 2 pF from VIN keeps it within 0.21 V.
xcwu WELL VIN cap_cmim w=36.5u l=36.5u
.ends level_shift
