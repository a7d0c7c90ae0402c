* error amplifier: PMOS-input current-mirror OTA with Miller compensation
.subckt error_amp VIN VSS VREF FB EAOUT VOUT VBN VBNA

* tail bias diode, 0.12 uA sleep and 2.1 uA active
* eight units in series give an eighth of IBIAS at every corner; one long device does not,
* because the lv NMOS threshold falls with length
xnbs1 tbias VBN ts1 VSS sg13_lv_nmos w=1u l=2u
xnbs2 ts1   VBN ts2 VSS sg13_lv_nmos w=1u l=2u
xnbs3 ts2   VBN ts3 VSS sg13_lv_nmos w=1u l=2u
xnbs4 ts3   VBN ts4 VSS sg13_lv_nmos w=1u l=2u
xnbs5 ts4   VBN ts5 VSS sg13_lv_nmos w=1u l=2u
xnbs6 ts5   VBN ts6 VSS sg13_lv_nmos w=1u l=2u
xnbs7 ts6   VBN ts7 VSS sg13_lv_nmos w=1u l=2u
xnbs8 ts7   VBN VSS VSS sg13_lv_nmos w=1u l=2u
xnba1 tbias VBNA VSS VSS sg13_lv_nmos w=1u l=2u
xnba2 tbias VBNA VSS VSS sg13_lv_nmos w=1u l=2u
xpbd  tbias tbias VIN VIN sg13_lv_pmos w=2u l=2u

* tail, five times the diode: 0.6 uA sleep, 10.6 uA active
xtail tail tbias VIN VIN sg13_lv_pmos w=10u l=2u ng=5

* input pair in weak inversion, own well on the tail
* sized for 10 uA a side (sizes.spice); it runs at 5.3 uA active and 0.3 uA in sleep,
* deeper in weak inversion, which gives 0.4 V of common mode enough headroom
* FB on (+): a rise of FB lifts EAOUT, which lifts GATE and lowers VOUT
xinm dm VREF tail tail sg13_lv_pmos w={ea_pair_w} l=1u ng=4
xinp dp FB   tail tail sg13_lv_pmos w={ea_pair_w} l=1u ng=4

* mirror diodes
xdm dm dm VSS VSS sg13_lv_nmos w={ea_mirror_w} l=4u ng=2
xdp dp dp VSS VSS sg13_lv_nmos w={ea_mirror_w} l=4u ng=2

* VREF side to the PMOS mirror, cascoded like the output sink so the two match
xmc pmc ncb msc VSS sg13_lv_nmos w={2*ea_mirror_w} l=2u ng=2
xmr msc dm VSS VSS sg13_lv_nmos w={ea_mirror_w} l=4u ng=2
* eight fingers of 7.5 um, under the 10 um where the lv PMOS threshold rises
xpdc pmc pcb pds VIN sg13_lv_pmos w={2*ea_out_w} l=2u ng=8
xpd pds pmc VIN VIN sg13_lv_pmos w={ea_out_w} l=4u ng=4

* output, long devices for gain; the sink is ground-referenced
* The lv NMOS keeps a low output resistance even at L = 4 um, and the loop needs 60 dB
* here because the gate is ground-referenced, so both sides are low-voltage cascodes.
* fingers as in xpdc
xpoc EAOUT pcb pos VIN sg13_lv_pmos w={2*ea_out_w} l=2u ng=8
xpo pos pmc VIN VIN sg13_lv_pmos w={ea_out_w} l=4u ng=4
xnc EAOUT ncb nsc VSS sg13_lv_nmos w={2*ea_mirror_w} l=2u ng=2
xno nsc dp VSS VSS sg13_lv_nmos w={ea_mirror_w} l=4u ng=2

* cascode biases, long diodes at the tail-bias current, so it scales with the range
xpcb ncb tbias VIN VIN sg13_lv_pmos w=2u l=2u
xncb ncb ncb VSS VSS sg13_lv_nmos w=1u l=4u
xnpb pcb ncb VSS VSS sg13_lv_nmos w=1u l=4u
* 4 um wide leaves 0.16 to 0.20 V across xpo in the active range (0.23 to 0.29 V at 2 um),
* which lifts the top of the output window by about 50 mV
xppb pcb pcb VIN VIN sg13_lv_pmos w=4u l=4u

* Miller capacitor and nulling resistor from VOUT
* 2.7 pF puts the crossover near 2 MHz with the 10.6 uA tail; 5 kOhm puts the zero near 12 MHz.
* It is 10 % under 3 pF to give back the 0.6 dB of loop gain lost in the gate buffer's level
* shift (gain 0.93), which the sleep PSRR at 10 kHz at ff needs.
xcm EAOUT cmr cap_cmim w=42.4u l=42.4u
xrm cmr VOUT VSS rppd w=1u l=19u

.ends error_amp
