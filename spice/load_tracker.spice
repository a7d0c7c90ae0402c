* load tracker
.subckt load_tracker VIN VSS VOUT VPT SENSE VTRK VBN VBNA

* SENSE held near VOUT
xref VGR VGR VOUT VOUT sg13_lv_pmos w=1u l=1u ; VOUT less one VSG
xrf1 VGR VBN RFS1 VSS sg13_lv_nmos w=1u l=2u ; 1/4 uA
xrf2 RFS1 VBN RFS2 VSS sg13_lv_nmos w=1u l=2u
xrf3 RFS2 VBN RFS3 VSS sg13_lv_nmos w=1u l=2u
xrf4 RFS3 VBN VSS VSS sg13_lv_nmos w=1u l=2u
xcg VND VGR SENSE SENSE sg13_lv_pmos w=12u l=1u ng=12 ; density of xref at 3 uA

* replica current, half into the diode
xnd VND VND VSS VSS sg13_lv_nmos w=4u l=1u ng=2 ; two units, halves the current
xnm VTRK VND VSS VSS sg13_lv_nmos w=2u l=1u
xpd VTRK VTRK VPT VPT sg13_lv_pmos w=2u l=1u ; sets VTRK for r_ff, about 0.5 V VSG at 1.6 uA
.ends load_tracker
