* error amplifier of known values for the model bench
* gm 100 uS clipped at 8 uA, 10 MOhm out, 50 nS from VIN, C_M 2.7 pF with R_M 5 kOhm to VOUT
.subckt error_amp VIN VSS VREF FB EAOUT VOUT VBN VBNA
bgm VSS EAOUT i=8u*tanh(100u*(v(fb)-v(vref)-1m)/8u)
ro EAOUT VSS 10meg
gvin VSS EAOUT VIN VSS 50n
cin FB VSS 100f
cm EAOUT cmr 2.7p
rm cmr VOUT 5k
.ends error_amp
