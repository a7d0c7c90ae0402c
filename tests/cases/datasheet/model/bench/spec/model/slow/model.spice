* model card for the datasheet tests
.model armodel abidingrail_va
+ c_m=2.7e-12
+ fc_a=156.7
+ fk_a=800000
+ gm_buf_a=0.00041
+ gm_ea_a=0.0001
+ go_ea_a=8.6e-08
+ k0_a=6.52
+ pass_eta=0.182
+ pass_n=1.23
+ pass_vt=0.398
+ r_m=4954
+ range_fall=4.2e-08
+ range_rise=2.26e-06
