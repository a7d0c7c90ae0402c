* a block in the project's hand-written form, for the CDL converter's tests
.include cdl_sizes.spice
.subckt sample VDD VSS IN OUT BODY

* devices with sizes from the included file
xpair OUT IN VDD BODY sg13_lv_pmos w={fingers*unit_w} l=0.13u ng={fingers} ; a comment
xsink OUT IN VSS VSS sg13_lv_nmos
+ w=1u l={long_l}
xres OUT mid VSS rppd w=0.5u l={floor(fingers/5)*1meg/1e6*10u}
xcap mid VSS cap_cmim w=5u l=5u

.ends sample
