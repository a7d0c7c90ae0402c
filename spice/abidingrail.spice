* AbidingRail top level: blocks, estimated wire loads and the pass device's well junction

* The loop benches open each feedback loop between a driven node and the gate it drives, and
* one recorded run drives the pass device's well from VP instead of the feed-forward amplifier,
* so the core brings both ends of each out. abidingrail below joins every pair.
.subckt abidingrail VIN VOUT VSS VREF IBIAS RANGE
xcore VIN VOUT VSS VREF IBIAS RANGE FB FB VQ VQ WELL WELL VM VM VG VG VXQ VXQ VXT VXT VP
+ abidingrail_core
.ends abidingrail

.subckt abidingrail_core VIN VOUT VSS VREF IBIAS RANGE FBD FB VQD VQ WELLD WELL VM VMI VG VGI
+ VXQ VXQI VXT VXTI VP

* bias and range
xbias VIN VSS IBIAS RANGE VBN VBNA ACT BGOOD BGOODB bias

* regulation loop
xdiv  VOUT FBD VSS divider
xea   VIN VSS VREF FB EAOUT VOUT VBN VBNA error_amp
xbuf  VIN VSS EAOUT GATE VBN VBNA ACT gate_buffer
xpass VIN GATE VOUT WELL SENSE LEAK pass_device
xbleed VSS VOUT LEAK bleeder

* feed-forward path
xlev  VIN VSS VREF VBN VBNA BGOOD BGOODB WELLD VP VQD VPT VG VGI VXQ VXQI VXT VXTI
+ level_shift
xff   VIN VSS VP VQ VTRK WELLD VBN VBNA VM VMI ff_amp
xtrk  VIN VSS VOUT VPT SENSE VTRK VBN VBNA load_tracker

* well to substrate junction of the pass device's n-well, as drawn (37.15 um x 86.27 um)
* Extraction gives no well diode: the extracted WELL net carries only its wiring, 131 fF, of which
* 7 fF goes to the substrate. So this diode (225 fF at 1.0 V reverse, tt) stays in both runs.
xwell WELL VSS ddnwpsub w=37.15u l=86.27u

* estimated wire loads, ideal because they stand for wiring, not for devices
* The drawn blocks' own wiring is extracted from their layouts. Each net between blocks keeps
* 20 fF for a 200 um Metal2 run to the next block (about 0.1 fF/um with its edges), EAOUT
* keeps the 30 fF it was first given, and the bias lines, which reach every block, 50 fF.
cw_gate  GATE  VSS 20f
cw_well  WELL  VSS 20f
cw_leak  LEAK  VSS 20f
cw_eaout EAOUT VSS 30f
cw_fb    FBD   VSS 20f
cw_vp    VP    VSS 20f
cw_vq    VQD   VSS 20f
cw_vtrk  VTRK  VSS 20f
cw_sense SENSE VSS 20f
cw_vbn   VBN   VSS 50f
cw_vbna  VBNA  VSS 50f

.ends abidingrail_core
