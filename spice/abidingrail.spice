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

* well to substrate junction of the pass device's own n-well (planned 130 um x 110 um for 2.9 mm)
xwell WELL VSS ddnwpsub l=130u w=110u

* estimated wire loads, ideal because they stand for wiring, not for devices
cw_gate  GATE  VSS 150f
cw_well  WELL  VSS 100f
cw_eaout EAOUT VSS 30f
cw_fb    FBD   VSS 20f
cw_vp    VP    VSS 30f
cw_vq    VQD   VSS 30f
cw_vtrk  VTRK  VSS 20f
cw_sense SENSE VSS 20f
cw_vbn   VBN   VSS 50f
cw_vbna  VBNA  VSS 50f

.ends abidingrail_core
