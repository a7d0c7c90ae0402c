# Design failures

Each failure met while designing, with its cause and its fix. A row of the specification that is still missed lists its attempts here, numbered, with the run that measured each.

## Error amplifier gain stuck near 34 dB

The first error amplifier, a plain current-mirror OTA with L = 4 um NMOS mirrors, gave 34 dB (ngspice dc sweep of the amplifier alone, schematic, tt). The sg13_lv NMOS has a poor output resistance at every length: at 8 uA its gm/gds stays between 15 and 65 from L = 0.13 um to 8 um, because its threshold falls with length and the drain keeps control of the channel. The PMOS reaches about 450 at L = 4 um. Because the pass gate is ground-referenced, the supply rejection at 10 Hz is close to the feedback factor times the amplifier's gain, so 34 dB gave 27 dB of PSRR. The fix was low-voltage cascodes on both output branches and on the mirror branch that feeds the PMOS mirror (so the two branches see the same drain voltages and the systematic offset stays under 1 mV), with the cascode biases taken from long diodes at the tail-bias current. The amplifier alone now gives 58 to 62 dB for EAOUT from 0.4 to 0.7 V at tt.

## Cascode headroom against a low pass gate

With the cascoded output the amplifier needs EAOUT above about 0.35 V, and the gate buffer adds the follower's VSG (0.43 V at tt, 0.44 V at ss and 0 C even for a wide device). At ss, 0 C, VIN = 1.15 V and 10 mA the pass gate sits near 0.58 V, so EAOUT falls to about 0.14 V and the cascoded sink leaves saturation. A wider follower (W = 60 um at L = 0.25 um) and a larger pass device raise EAOUT at tt and ff but not enough at ss. See psrr_10hz below.

## Sleep current over budget

The first bias legs used single long devices for fractions of the 1 uA unit. The lv NMOS threshold falls with length, so an L = 8 um device took 0.39 uA instead of 0.25 uA, and the sleep current of the regulation loop alone came to 11.3 uA (quiescent bench, tt, with the feed-forward path left out). Fractions are now stacks of eight unit devices in series, which give 0.24 uA per four and hold within 5% over the three corners, and the sleep legs were cut to an eighth of a unit. The loop alone now draws 4.7 uA in sleep and 55 uA in the active range (same bench).
