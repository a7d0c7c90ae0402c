# Design failures

Each failure met while designing, with its cause and its fix. A row of the specification that is still missed lists its attempts here, numbered, with the run that measured each.

## Error amplifier gain stuck near 34 dB

The first error amplifier, a plain current-mirror OTA with L = 4 um NMOS mirrors, gave 34 dB (ngspice dc sweep of the amplifier alone, schematic, tt). The sg13_lv NMOS has a poor output resistance at every length: at 8 uA its gm/gds stays between 15 and 65 from L = 0.13 um to 8 um, because its threshold falls with length and the drain keeps control of the channel. The PMOS reaches about 450 at L = 4 um. Because the pass gate is ground-referenced, the supply rejection at 10 Hz is close to the feedback factor times the amplifier's gain, so 34 dB gave 27 dB of PSRR. The fix was low-voltage cascodes on both output branches and on the mirror branch that feeds the PMOS mirror (so the two branches see the same drain voltages and the systematic offset stays under 1 mV), with the cascode biases taken from long diodes at the tail-bias current. The amplifier alone now gives 58 to 62 dB for EAOUT from 0.4 to 0.7 V at tt.

## Cascode headroom against a low pass gate

With the cascoded output the amplifier needs EAOUT above about 0.35 V, and the gate buffer adds the follower's VSG (0.43 V at tt, 0.44 V at ss and 0 C even for a wide device). At ss, 0 C, VIN = 1.15 V and 10 mA the pass gate sits near 0.58 V, so EAOUT falls to about 0.14 V and the cascoded sink leaves saturation. A wider follower (W = 60 um at L = 0.25 um) and a larger pass device raise EAOUT at tt and ff but not enough at ss. See psrr_10hz below.

## Sleep current over budget

The first bias legs used single long devices for fractions of the 1 uA unit. The lv NMOS threshold falls with length, so an L = 8 um device took 0.39 uA instead of 0.25 uA, and the sleep current of the regulation loop alone came to 11.3 uA (quiescent bench, tt, with the feed-forward path left out). Fractions are now stacks of eight unit devices in series, which give 0.24 uA per four and hold within 5% over the three corners, and the sleep legs were cut to an eighth of a unit. The loop alone now draws 4.7 uA in sleep and 55 uA in the active range (same bench).

## Start-up: the well dropped 0.45 V when bias-good rose

The first level shift tied WELL to VIN through a strong switch until BGOOD. ff_amp, already biased, fought the switch: its output device turned off, its 16 uA sink pulled on the switch, and its upper clamp saturated. When the switch let go, WELL fell to 0.45 to 0.52 V below VIN for about a microsecond (startup bench, tt, active range). Gating ff_amp's sinks and clamps with BGOOD made it worse, because the well then slewed down from VIN faster than the amplifier recovered. The fix has two parts. The pull-up is now weak (w = 0.15 um, l = 4 um), so that it only keeps the well from floating before the bias is up and ff_amp holds the well at VP against it once biased. The active legs join only after BGOOD (a NAND of RANGE and BGOOD in bias) and VBNA now ramps over about 2 us, so during the supply ramp ff_amp runs on its 0.5 uA sleep sink. With the final gain network the startup bench gives 0.294 V at tt, 0.286 V at ss and 0 C and 0.264 V at ff (signoff run), against the limit of 0.3 V, so the margin is small.

## K below the optimum

The first gain network gave K = 5.1 at 10 mA (ff_gain run, tt), while the pass device's optimum K = 1 + (gm + gds)/gmb is 6.4 to 6.9 over 0.5 to 10 mA at tt and 6.9 to 7.4 at ss and 0 C. The pass device is twice the planned width, because the tables gave 2.88 mm for 10 mA with 20% spare at ss, and its intrinsic gain moves K up. Seven R2 units gave K = 6.6 to 6.8 and 51.7 dB at 100 kHz (psrr bench, tt), but then the operating point at ss and 0 C no longer converged and ff_amp's margin in sleep at ff fell to 41 degrees. Six units are used, and with 67 kOhm across r_ff K is 5.4 to 6.0 over 0.5 to 10 mA (ff_gain run, tt).

## Operating point at ss, 0 C and 10 mA

Benches that solve their operating point from scratch at 10 mA at the slow corner can fail (gmin stepping, source stepping and the transient fallback all end in NaN), while a dc sweep of the load from 0.5 mA reaches the same point by continuation (regulation and well_level converge at every corner). The cause is the error amplifier's output at its lower rail there (see the cascode headroom note): the loop has almost no gain left and Newton's method finds no path in. More iterations (itl1 and itl6 at 1000, and itl2 at 500 for the dc sweeps) fixed the regulation and well_level failures of the mismatch runs, gmin stepping from the start (noopiter) fixed ff_loop, level_loop and psrr_no_ff, and ripple now solves its operating point on its own before the transient. With the final gain network every bench converges at ss and 0 C, but the margin is thin. The operating point does not move with gmin between 1e-12 and 1e-15 S where it converges (ripple deck, ss, 0 C: WELL 945.893 mV in both).

## Mismatch runs with no operating point

In the fixed-seed mismatch runs of regulation and well_level, 11 to 14 of the 90 runs find no operating point at the first load of their dc sweep (signoff run, schematic), mostly at ss and 0 C and a few at tt. ngspice names the area junction of the kit's well-to-substrate diode (ddnwpsub) in each of these. Without that diode the same runs converge, but the diode stands for the pass device's well capacitance and stays. Gmin stepping from the start (noopiter) and itl2 = 500 brought the count at ss from 13 to 11 of 30, and a series resistance of 1 kOhm or xd = 1 um on the diode fixed only some of them. The four rows stay open. Over the runs that do converge, well_shift_low is also missed on its own: its 3-sigma low is 0.168 V at ff and 85 C (mean 0.188 V, sigma 6.6 mV, 29 runs) and 0.1795 V at tt, against 0.18 V, because leakage into the servo's integrator pulls the well about 12 mV off VP when hot.

## Range change

A range change moved VOUT by about 100 mV (range_change bench, tt), with the well jumping 0.1 V as ff_amp's 16 uA sink came and went. Slowing VBNA to a 2 us ramp cut the well's jump, but the output now moves by 160 mV at tt: the error amplifier's and buffer's operating points move with their currents as VBNA ramps. The row is a stretch row and stays open. Its fast part turned out to come from the gate buffer's switches and the bias lines (range_change, under the attempts below).

## Pass device layout

Four faults came up while the pass device was drawn, each found by the kit's KLayout DRC or LVS on build/layout/pass_device.gds.

- Abutting ntap1 strips at the ring's corners put contacts 0.155 um apart (Cnt.b). The side strips now stop 0.3 um short, and a drawn Metal1 ring closes the loop.
- The dummy fingers have gate, source and drain on one net, but their well is a fourth net, so the kit's LVS keeps them as devices and the first run did not match. They are now in the schematic, where they add only junction and overlap capacitance (regulation at tt gives the same output to 0.01 mV, ripple the same well drop to 0.01 mV).
- signoff could not evaluate {pass_ng*10u} when sizes.spice came only from the configuration's include, so spice/pass_device.spice includes it itself.
- A test array of 48 fingers shorted VIN, VOUT and SENSE through the buses, because the buses did not fit its width. The script now refuses an array too narrow for its buses.

## K at the fast corner: clamps leaking into the gain tap

At ff and 85 C K was 2.95 to 3.17 at 1 kHz and 3.56 to 3.86 at 100 kHz against an optimum of 5.70 to 6.21 (ff_gain, schematic). The clamps' output devices leaked about 1 uS into VM (a 4/1 um NMOS at VGS = 20 mV carried 76 nA), which halved K (3.17 against 6.1 with the clamps disconnected, ff, 10 mA, 1 kHz), and their 3 pF loops made K differ between 1 kHz and 100 kHz. Each clamp now subtracts half its tail from its pair's small side before a PMOS output mirror, so below threshold the mirror's diode sits at VSG = 0 and the clamp adds no conductance to the gain network. K at ff, 10 mA, 1 kHz went from 3.17 to 6.07.

## K could not fit every corner with fixed resistors

The optimum K falls by about a fifth from ss, 0 C to ff, 85 C, and at 0.5 mA the two 10 % windows do not overlap, so no ratio of rppd units holds every corner. The gain network gained r_T, a PMOS in triode near weak inversion on a fixed eighth of IBIAS, whose resistance rises with temperature against the rppd units. The worst deviation from the optimum went from 22 % through 9, 6 and 3.3 % to 4.4 % in the final network (ff_gain over both supply ends, three active loads and 1 mA in sleep, schematic).

## Feed-forward side effects of the new network

- In sleep K drooped at 100 kHz because ff_amp's loop crossed near 220 kHz. A 3/4 uA sleep tail and a 0.55 pF Miller capacitor fixed it.
- The first dead-zone clamp had no current limit, and the well dropped 0.66 V during start-up at tt. Each clamp's output is now limited by its mirror to about 1/4 uA, which gave 0.237 V.
- R2's own pole near the crossover took ff_amp's margin to 38.6 degrees. 30 fF across R2 cancels it.
- The faster servo took the VQ follower's margin to 35 degrees. 400 kOhm in series with its 0.1 pF adds a zero and gives 57 degrees or more.

## Well shift off at the fast corner

The well's mean shift was 0.188 V at ff and 85 C. The cause was a systematic error in the servo's NMOS mirror, not leakage: it ran at 10 nA with its drains 0.5 V apart when hot, a 47 % gain error, and the 0.15/9 um output devices and the VIC copy added spread. The new servo has a 16/4 um pair a side, every branch at 62.5 nA, a long NMOS mirror and its division by 1000 in the last PMOS mirror of each side. R_a and R_b are 1 um wide and the VP pair 8 um long. The means are now 0.198 to 0.200 V at every corner, with a sigma of 2.5 mV (well_level, 30 samples, schematic).

## Well lagging the supply ramp

With the new servo the well fell 0.2805 V below the source at ss during start-up, because the weak pull-up is below its threshold early in the ramp. 2 pF from VIN to WELL holds it, and the drop is 0.227 V at ss (startup, schematic).

## Error amplifier output below its window at the slow corner

At ss, 0 C, 1.15 V and 10 mA the pass gate sits at 0.58 V and the PMOS follower takes 0.45 V, so EAOUT was 0.13 V, both devices of the cascoded sink were in triode and the amplifier's gain fell to 20 dB (PSRR at 10 Hz 13.6 dB, psrr bench). An NMOS follower now lifts EAOUT by one VGS. A first trial at 10/2 um shifted too much at the fast corner (EAOUT 1.09 V at 0.5 mA, 37 dB). A 40/0.5 um follower deep in weak inversion shifts by 0.22 V at ss, 0 C and 10 mA but only 0.13 V at ff, 85 C and 0.5 mA, because its threshold falls with the corner and the temperature more than its body effect takes back. EAOUT now spans 0.355 V (ss, 10 mA) to 0.993 V (ff, 0.5 mA) and the gain at 10 Hz is 60.5 to 62.4 dB at 10 mA (ea_window, schematic). A wider cascode bias diode (xppb, 4 um) lifts the top of the amplifier's window by about 50 mV.

## Sleep PSRR at the fast corner with the level shift

The NMOS follower's gain of 0.93 took 0.6 dB off the loop gain, and psrr_sleep at ff fell to 29.66 dB. C_M went from 3.0 to 2.7 pF, which gives 30.55 dB (psrr_sleep, schematic).

## Range change with the level shift

The first gate buffer with the NMOS follower moved VOUT by 267 mV on a range change at tt, because ACT cut the active follower fingers at once while the 19 uA pull-up faded with VBNA over 2 us, and the follower's small sink could not pull the gate down in time. A constant 0.5 uA sink gave 488 mV. A finger switch on VBNA at L = 0.13 um was too weak at tt, and at L = 1 um it leaked about 1 uA in sleep at ff, where the gain at 10 uA fell to 26 dB. Cutting the active pull-up leg with ACT together with the active fingers gives 98 to 127 mV over the corners (range_change, schematic), still above the stretch row's 20 mV.

## Operating points found from scratch

From-scratch operating points at ss with the ideal current-source load failed in about 6 of 20 trials (1 to 10 mA, schematic, before and after the new gate buffer), and moving any node or probe changed which ones failed. Each failing case converged with the load replaced by a resistor, and several without the kit's well diode. The failing mismatch samples were run as transient start-ups with their own seeds (VIN ramped from 0, 300 us), and every one settled at the normal state (VOUT 0.895 to 0.908 V, EAOUT within 15 mV of nominal), so these are solver failures and not a second state.

## Operating point of the extracted ff_amp

With ff_amp simulated from its layout the psrr bench at ss and 0 C found no operating point, and after 20 minutes of the transient fallback it had not finished (signoff sim, psrr, slow). Magic gives each 393.5 um rppd unit as the ten 39.35 um strips that are drawn, and ngspice flagged a singular matrix at the joints between strips, 125 of them in ff_amp alone. Gmin stepping from the start (noopiter) did not help. Joining every chain into one rppd made the bench converge in 74 s, but it lumped R2's 1.4 MOhm and its 0.26 pF of body capacitance into one pi section, which raised ff_amp's margin at tt from 51.0 to 56.6 degrees (ff_loop, extracted). The extracted netlists now join the strips into sections of at most 400 um, one 393.5 um unit each as in the schematic (layout/fingers.py), with each dropped joint's capacitance split between its section's ends. The psrr bench at ss and 0 C then converges in about 2.5 minutes (58.9 and 40.2 dB at 10 Hz and 100 kHz), and ff_amp's margin at tt is 51.3 degrees against 51.0 with every strip (ff_loop, extracted). A joined section has no heads at its inner joints, which is 0.6 % of a 393.5 um unit and the same in every unit of the gain network.

## Level shift layout

Three faults came up while the level shift was drawn, found by the kit's KLayout DRC and LVS.

- The 20 pF integrator capacitor drawn as one 115.5 um square broke the kit's largest MIM area (MIM.g). It is now three 38.5 x 115.5 um units in parallel, written as three devices in the schematic.
- With a contact bar only as wide as a 0.13 um gate, the contact stood out of the poly and the Metal1 was under its minimum width (Cnt.g, M1.a). A short gate's bar is now 0.4 um wide.
- Dummy resistor strips written into the schematic and tied to VSS broke LVS, because the kit's LVS drops a shorted resistor from the layout but keeps it in the schematic. The dummies are drawn by the layout script alone.

## Ideal current load and the operating point

With an ideal current source as the load, Newton's method could take VOUT below ground while searching for the operating point, and the ripple bench at ff and the ff_gain run at tt found none. Each bench now loads VOUT through a behavioural source whose current folds back below about 0.1 V (i = I_load tanh(VOUT / 50 mV)), which is within 1e-6 of the set current at 0.9 V. Every bench then converged at every corner, and the benches that had converged before gave the same figures (range_change 113 to 144 mV over the corners before and after, signoff sim).

## Slow benches with the core extracted

With all three blocks extracted, each mismatch sample of well_level took 130 to 190 s in a sign-off run, and the whole run would have taken well over an hour. Without mismatch at tt the bench took 161 s against 10 s from the schematic with the same iteration count (10726 against 10251), but each factorisation of the matrix took about a hundred times longer, because Magic gives hundreds of sub-femtofarad couplings between ff_amp's and the level shift's nets (1573 and 1066 coupling capacitors, 1337 and 816 of them under 0.1 fF). Couplings under 0.1 fF now go to VSS at both ends and parallel capacitors are summed (layout/fingers.py). The same bench then takes 11 s and gives the same well shift to 1 uV, and ff_amp's margin at tt moved from 51.29 to 51.12 degrees (ff_loop, extracted). The sign-off run of signoff/abidingrail.toml then took 10 to 12 minutes on 8 cores.

## A mismatch sample with no operating point at 10 uA

Sample 21 at ss and 0 C found no operating point at the first point of the sleep sweep, 10 uA, in both regulation and well_level (ngspice named the well diode), while its active sweep converged. The sleep sweeps now run from 1 mA down to 10 uA, and the same sample finds VOUT = 0.8999 to 0.9004 V and a well shift of 0.197 to 0.198 V, the normal state, so it was a failure of the solver and not a second state of the circuit. Sample 16 then failed at 1 mA instead, and both ranges now run in one dc sweep (see the attempts on the mismatch rows below).

## Model bench: a cold operating point at 0.5 mA

The model bench first solved the transistors' operating point at 10, 1 and 0.5 mA one after the other, each from scratch. At ss and 0 C the 0.5 mA point ran for more than five minutes in gmin stepping before it was stopped (model bench, slow). One dc sweep of the load down from the heaviest point in each range (10 to 0.5 mA in 0.5 mA steps, 1 mA to 10 uA in 30 uA steps) reaches every point by continuation, and the whole bench now takes about 65 s a corner (model bench, slow, core extracted).

## Model operating point

The first model's operating point failed at fast in the active range and at tt in sleep: Newton's method, gmin stepping and source stepping all failed, and ngspice's transient fallback returned VOUT = 0 V with EAOUT at 56 V (model bench, fast). Three changes fixed it. EAOUT, the gate, the well and the servo state are held between the rails, as their transistors' outputs are. The model's inner nodes hold each voltage less its value at the operating point of the range that the RANGE pin selects, so Newton's first guess is that point, with every charge written on the whole voltage so that nothing jumps when the pin moves. Decks that use the model set `.nodeset v(vin)=VDD v(vout)=0.9`: from 0 V Newton's method still failed at some corners, and once, in a full sign-off run at tt and slow, it found a second solution of the model with the servo railed and the well at VIN, where the model's PSRR at 100 kHz was that of K = 1 (26.4 dB against 41.3 dB). K's load curve was also held flat beyond the fitted loads, which are the span's ends, so the operating point sat on a corner of K(I); it is now held flat only beyond twice the span. With both changes every model deck, the patched ones too, solves its operating point by plain Newton at every corner (model bench). The bench fails if the model's VOUT is more than 4 % off 0.90 V in either range.

## K's pole in the model

The feed-forward amplifier's own loop peaks near 1 MHz (WELL/VIN 4.5 at -61 deg at 1 MHz and 0.12 at 10 MHz, well_active run of the model bench, tt), which one pole cannot follow. The fit of K, the servo's corner and K's pole stops at 1 MHz and weights 100 kHz ten times. The model's PSRR at 1 MHz was therefore 0.6 to 0.9 dB above the transistors' (model bench, all corners); with R_Z at 200 kOhm it is 0.3 to 0.5 dB below them (7.66 against 8.00 dB at tt, 6.91 against 7.37 at slow, 7.96 against 8.30 at fast, make model).

## The model fault is not caught

The planted fault in the parameter script reads the feed-forward runs lightest load first, so that the model's K at 10 mA is the K at 0.5 mA (6.32 in place of 6.80 at tt). With the patch model_psrr stays met at every corner, at 1.00, 0.45 and 1.18 dB at tt, slow and fast, against 0.57, 0.65 and 0.16 dB without it (model bench on a patched copy, in the sign-off run's faults check, and `make model`). K's size moves the model's PSRR at 100 kHz by little (0.43, 0.20 and 1.02 dB here), because the ripple that the feed-forward leaves there is set by K's lag (atan(100 / 840) = 6.8 deg at 100 kHz from the 840 kHz pole of the tt card): with K held fixed in the tt card fitted before R_Z became 200 kOhm, the model gave 40.2, 41.4, 41.7, 41.3 and 41.0 dB at K = 6.0, 6.35, 6.5, 7.0 and 7.1, and 26.4 dB at K = 1 (the transistors give 26.7 dB with the well on VP, psrr_no_ff run, tt). The same patch moves the model's sleep PSRR at 10 kHz by 9.2, 10.9 and 4.8 dB (38.3 against 47.5 dB at tt), which no locked row compares. The fault is a listed miss in signoff/pending.

With ff_amp's extraction before R_Z changed, the patch was caught at tt, and by another route. Gmin and source stepping found no operating point of the patched model, and the transient fallback settled in the model's second equilibrium: the servo state VQ on the ground rail (its inner node at -0.975 V) and the well held at VIN by its rail clamp (inner node at +0.199 V, where 0 is VP). With VQ at 0 V the well's target K x VP exceeds VIN for any K above 1.2, so the equations allow that state for every card. The well then carried no feed-forward, and the model gave 26.40 dB at 100 kHz against the transistors' 41.37 dB, 14.98 dB apart. With the new card, gmin stepping finds the normal operating point of the patched model at tt and slow and plain Newton at fast (model bench logs of the faults check), so that catch is gone. It rested on where the solver landed, not on K, and the second equilibrium is still allowed by the model's equations.

## ff_amp oscillated after a supply drop

The first supply_step run found a limit cycle near 2.2 MHz after a 50 mV drop of VIN, at tt, slow and fast (supply_step, core extracted): WELL swung by 0.20 V peak to peak, VIN - WELL reached 0.41 V and VOUT swung by 36 mV, and it was still running 1 ms after the step. With VIN 50 mV lower and VQ held at its value from before the step, Tian's probe at VM gave ff_amp's loop -10 deg at 3.9 MHz (schematic, tt), against 80 deg at 1.1 MHz in normal operation, and -7 and -12 deg at slow and fast. Once the lower clamp engages it closes a second loop around the amplifier through VM with about ten times the gain, and its mirror's gate pole sat near 2 MHz. A 1:1 mirror in place of 4:1 gave 58 deg but let the well fall 50 mV further. 4 pF of cap_cmim from that gate (VCL) to VIN puts the clamp loop's pole near 80 kHz and gives 60, 58 and 53 deg engaged at tt, slow and fast (2 pF gave 55 deg), with the clamp's dc strength unchanged and the other loops as before (ff_loop: 49.3 to 57.3 deg, core extracted). The supply_step run now recovers from every step in 3.0 to 9.7 ms.

## The clamps do not hold the planned window

The clamps were to hold the well between VIN - 0.28 V and VIN - 0.12 V. With the servo too slow to follow a step, they hold about 0.30 V: a 20 mV drop takes VIN - WELL to 0.306, 0.315 and 0.292 V at tt, slow and fast, and a 50 mV drop to a peak of 0.420, 0.437 and 0.395 V, reached within 2 us and held for about 20 us until the lower clamp, slowed by its 4 pF, pulls the well back near 0.30 V; it stays above 0.3 V for 0.44, 0.03 and 1.07 ms; a 50 mV rise leaves ff_amp 0.059 to 0.061 V of headroom against the 0.1 V of the ripple row (supply_step, core extracted). Each clamp can put at most a quarter of a microampere into the gain tap, so it shifts the well only so far, and the lower clamp's new pole lets the first 20 us through (supply_step, tt: VIN - WELL 0.418 V at 2 us, 0.418 V at 10 us, 0.303 V at 30 us). The fix that the figures point to is to let the clamps drive the servo's integrator as well, so that a step is absorbed in microseconds instead of milliseconds; it needs a new net between ff_amp and level_shift and is not built. Design review finding 3 stays open (signoff/pending).

## Long records: the spur search and the 1 ms record

The first spur search took every one of about 166 000 local peaks of the ripple record's spectrum in a Python loop and recomputed the whole spectrum's magnitude for each, so it ran for 113 s; it is now one pass over the array (0.1 s) with the same spurs. The check that the digital-load record lasts 1 ms (for 1 kHz bins) rejected 25 000 cycles at 25 MHz, which came out a hair under 1 ms in floating point; it now allows for rounding.

## Operating points after the clamp capacitor

The clamp capacitor changed ff_amp's layout and so its extraction, and with it the path that Newton's method takes. A full sign-off run then found no operating point for loop_gain at ff and 85 C at 10 mA (plain Newton, gmin stepping, source stepping and the transient fallback all failed) and for one mismatch sample of regulation and well_level at ss, and ea_window failed at ff. Capacitors do not enter the dc solution, so this is the solver and not the circuit. Gmin stepping from the start (noopiter) or a start from VOUT = 0.9 V (.nodeset) alone each fixed one case and failed another (loop_gain at tt with every block from its schematic failed with the nodeset alone); both together solve every run at every corner, with and without the drawn blocks extracted (loop_gain, ea_window, regulation and well_level, signoff sim and the sign-off run).

## Substrate taps in ff_amp

Three parts of ff_amp's NMOS lay more than 20 um from a substrate tap, against the kit's latch-up rule LU.b, and the kit's KLayout DRC passed the block. In the tail row the taps stood at x = 50.79 and 92.29 um, 41.5 um apart, so the middle of the tail device between them lay up to 41.5 / 2 = 20.75 um from either; in the two clamp rows the taps at x = 1.03 and 43.81 um left the middle of the centre device (its part from x = 21.03 to 23.81 um) up to (43.81 - 1.03) / 2 = 21.4 um away. The deck keeps an N+ active whole when any part of it reaches within 20 um of a tap, and each of these devices did at one end. A tap now stands between the two halves of the input pair and on either side of each clamp's centre device, and every part of an NMOS is within 14.5 um of a tap (layout/latchup.py's far_parts with the reach set to 14.5 and 14 um, on build/layout/ff_amp.gds). The block's outline stayed 139.70 x 153.78 um, and its margin at tt went from 51.07 to 50.95 degrees (make layout, ff_loop, ff_amp extracted). make layout now checks every part of each N+ active (layout/latchup.py).

The new extraction also left the ff_gain run at ss and 0 C without an operating point at 1.15 V, active and 0.5 mA (signoff sim, ff_gain, slow). Started from VOUT = 0.9 V (`.nodeset`), as regulation and well_level are, it converges; with gmin stepping from the start in place of the nodeset, or with both, its worst deviation from the optimum K is the same 6.25 %.

## ff_amp's sleep margin with ss transistors and bcs passives

Run again on the layout with the substrate taps, the crossed corners gave ff_amp's loop 44.91 degrees at a 377 kHz crossover in sleep at 10 uA with ss transistors, 1.15 V, 0 C and bcs resistors and capacitors (`signoff sim runs/crossings.toml ff_loop --corner ss_rc_bcs`, ff_amp extracted), against at least 45 (pm_ff_amp). With ff_amp from its schematic the same case gave 48.82 degrees, so the drawn block's parasitics took 3.9 degrees there; at tt the taps alone had taken 0.12 degrees (ff_loop in make layout, 51.07 to 50.95 degrees). The bcs capacitors make C_M smallest and so raise the crossover, and the Miller network's zero lay far above it. At this operating point xout carries 0.53 uA with a gm of 18.1 uS (operating point, ff_amp from its schematic, ss_rc_bcs, sleep, 10 uA), so its 1/gm of 55 kOhm cancels about half of the 120 kOhm R_Z, and the zero sat at 1/(2 pi x 0.55 pF x (120 - 55) kOhm) = 4.5 MHz (nominal C_M and R_Z), worth atan(0.377 / 4.5) = 4.8 degrees at the crossover.

R_Z is now one 200 kOhm unit of the gain network (l = 393.5 um, ten segments in the layout, outline unchanged). The zero moves to 1/(2 pi x 0.55 pF x 145 kOhm) = 2.0 MHz, worth atan(0.379 / 2.0) = 10.7 degrees, and the case gives 48.10 degrees at 379 kHz (make crossings, ff_amp drawn and extracted again). The 5.9 degrees reckoned come out as 3.2 in the run. The reckoning leaves out the pole that R_Z makes with VN1's own capacitance, and the difference was not traced further. The case is now the row pm_ff_amp_sleep_10u_ss_rc_bcs of runs/crossings.toml. At the sign-off corners pm_ff_amp went from 49.2, 52.1 and 57.2 degrees to 52.7, 56.2 and 59.9 degrees at tt, ss and ff, and psrr_1mhz at ss from 5.82 to 7.37 dB (signoff run, core extracted). K at 100 kHz falls a little further below K at 1 kHz in sleep: 5.4 % at ss, 1.32 V and 1 mA (6.62 against 7.00) where it was 4.7 % (6.67), and the worst deviation from the optimum K went from 6.3 to 7.0 % (ff_gain, make corners). No row reads K, and psrr_sleep_10khz stays 47.0 dB at tt.

Before the redraw, these changes were tried on the earlier extraction with one device edited by hand (ff_loop at ss_rc_bcs, psrr at ss and 0 C). An 8.5 % larger C_M (19.9 um side, (19.9 / 19.1)^2 = 1.085) gave 47.31 degrees at 361 kHz but took psrr_100khz from 40.19 to 39.85 dB; 45 fF for C_F in place of 30 fF gave 46.67 degrees but took psrr_1mhz from 5.82 to 5.31 dB; R_Z of 142 and 163 kOhm gave 45.81 and 46.63 degrees. R_Z of 200 kOhm gave 48.09 degrees, psrr_1mhz 7.38 dB and psrr_100khz 40.28 dB, and left the listed misses where they were: range_change at ff and 85 C 143.80 mV against 143.85, and in supply_step the peak well drop 0.4203, 0.4365 and 0.3946 V and the headroom after a 50 mV rise 0.0607, 0.0605 and 0.0589 V at tt, ss and ff, each within 0.1 mV of the run before.

# Attempts on rows of the specification

Each figure names its bench and corner. A row is missed where its last attempt says so.

## psrr_10hz (at least 46 dB), met

1. Plain current-mirror OTA: 27 dB at tt with the well following VIN (loop alone, first bench on the loop, schematic).
2. Low-voltage cascodes on both output branches: 58 dB at tt, 14 dB at ss and 0 C, where the error amplifier's output sat at 0.14 V, below the cascode's headroom (psrr, schematic).
3. Pass device resized from the tables (2.88 mm): 58.6 dB at tt, 65.5 dB at ff, 13.6 dB at ss (psrr, schematic).
4. NMOS level shift between EAOUT and the PMOS follower (see the error amplifier window above): 58.9 dB at ss and 0 C with ff_amp, level_shift and the pass device simulated from their layouts (psrr, signoff sim, slow).

## psrr_100khz (at least 32 dB), met

1. K = 5.1 (five R2 units): 38.0 dB at tt, 22.6 dB at ss (psrr, schematic).
2. K = 6.7 (seven units): 51.7 dB at tt; no operating point at ss.
3. Six units with 67 kOhm across r_ff: 46.1 dB at tt, 34.0 dB at ff, 30.1 dB at ss.
4. The new gain network with r_T and the clamps that leak nothing (see above), seven R2 units, and the NMOS level shift: 39.4 dB at ss and 0 C with the core simulated from its layout (psrr, signoff sim, slow).

## psrr_sleep_10khz and pm_ff_amp at ff and 85 C, met

In sleep K is set mostly by the rppd across r_ff, because the replica current is small, and with 133 kOhm there K stayed near 4.4 against an optimum of about 6.4, which gave 29.4 to 29.8 dB at ff (psrr_sleep, schematic). With seven R2 units ff_amp's margin in sleep at ff fell to 41.5 degrees (ff_loop). A larger Miller capacitor and 67 kOhm across r_ff gave 30.3 dB and 49.4 degrees, and the final network with the 3/4 uA sleep tail gives 46.8 dB or more in sleep (psrr_sleep, signoff sim, every corner).

## pm_ff_amp_sleep_10u_ss_rc_bcs (at least 45 deg), met

1. R_Z from 120 to 200 kOhm (see "ff_amp's sleep margin with ss transistors and bcs passives" above): 48.10 degrees at 379 kHz, up from 44.91 (make crossings, ff_amp extracted).

## psrr_1mhz (stretch, at least 20 dB), missed

1. Loop alone with the first feed-forward: 8.2 dB at ss (psrr, schematic).
2. Final network, core extracted: 5.9 dB at ss and 0 C, 7.5 dB at tt (psrr, signoff sim).

At 1 MHz the loop's gain is about one and ff_amp's own gain has fallen, so the rejection rests on K near its optimum at 1 MHz, which would need ff_amp's crossover near 20 MHz at sleep-range currents. No third attempt has been made, and the row is a stretch row.

## range_change (stretch, at most 20 mV), missed

1. VBNA switched at once: about 100 mV at tt (range_change, schematic).
2. VBNA ramped over 2 us: 160 mV at tt.
3. Active pull-up leg cut with the active follower fingers: 113 to 144 mV over the corners (range_change, signoff sim, core extracted).

These three attempts took the output's movement for the error amplifier's and the buffer's operating points following their currents while VBNA ramps. The probes below show a faster cause in the gate buffer and the bias lines.

A finer look at the tt run (range_change deck with VOUT, GATE, EAOUT, WELL, VBNA and ACT written every nanosecond, core extracted) splits the excursion in two. Within 30 ns of RANGE falling, VOUT drops by 108 mV and is back within 23 mV of 0.90 V after 100 ns, and the same happens upwards (117 mV) when RANGE rises. This note first called that fast part a possible numerical artefact, reckoning that 100 mV on the 50 pF output in 25 ns needs about 200 mA. It needs 50 pF x 0.1 V / 25 ns = 0.2 mA, a fifth of the 1 mA load, so the fast part is real and the earlier reckoning was wrong by a factor of 1000.

A second probe shows where it comes from (range_change deck at tt, schematic, with the gate buffer's inner nodes written every 2 ns). When RANGE falls and ACT with it, the active fingers' drain (fad) rises by 0.861 V in 13 ns, and through the active follower's gate capacitance it lifts the follower's input (`shifted`) by 75.9 mV, from 0.474 to 0.550 V, which the 1.5 uA NMOS shift pulls back only slowly. The active pull-up's gate (pac) rises only 0.18 V in the first 30 ns, so that leg keeps sourcing into GATE with only the sleep finger to sink it. GATE rises 12.3 mV (0.8517 to 0.8640 V). At 1 mA the pass device is near weak inversion (gm about 25 mS), so 12 mV takes a few tenths of a milliampere off its current, and VOUT falls 83.4 mV in 33 ns (50 pF x 83 mV / 33 ns = 0.13 mA). On the way back (RANGE rising at 60 us) `shifted` falls 111.9 mV, GATE falls 29 mV and VOUT rises 111.1 mV in 34 ns. The bias lines move too: going to sleep VBNA falls from 0.328 to 0.136 V within 200 ns, not over the 2 us that bias.spice intended, and WELL rises 44.7 mV within 279 ns as ff_amp's 16 uA sink leaves; going to active VBN sags 16.9 mV while VBNA is charged out of it, and VQ falls 16.5 mV. Each millivolt at GATE moved VOUT by about 7 mV before the loop answered. The cure is a range change that kicks neither `shifted` nor GATE, with the active legs leaving no faster than they join and VBNA charged from a source of its own.

## vout_low, vout_high, well_shift_low and well_shift_high: every mismatch sample measured, met

The figures themselves held with a wide margin. The rows stayed open while a few mismatch samples at ss and 0 C gave no value.

1. Load as a current that folds back below 0.1 V, with the first blocks extracted: every sample converged on the schematic, but with ff_amp and the level shift extracted sample 21 at ss found no operating point at 10 uA in sleep (signoff run, 88 of 90 regulation and well_level runs measured).
2. Sleep sweeps from 1 mA down to 10 uA: sample 21 then converged, and sample 16 failed at 1 mA instead (signoff run).
3. One dc sweep over both ranges, which moves RANGE from the supply to 0 V at 0.5 mA between them, so that the sleep range starts from the active range's solution: samples 6 and 28 at ss fail where RANGE crosses the bias block's logic threshold (signoff sim, 28 of 30 at ss); a 60-step ramp of RANGE did not help sample 6. As transient start-ups from VIN = 0 with their own seeds (300 us, both ranges) the two samples settle at 0.896 to 0.898 V with EAOUT at 0.36 V (active) and 0.48 V (sleep), so the circuit has no second state there.

Over the runs that converge the 3-sigma bounds are 0.8886 to 0.9090 V for the output and 0.1931 to 0.2054 V for the well shift, over the three corners.
4. With the clamp capacitor in ff_amp the extraction changed and sample 1 at ss failed instead. The sweep's first operating point now starts Newton's method from VOUT = 0.9 V (`.nodeset`), on top of gmin stepping from the start: every sample of regulation and well_level converges at every corner (signoff run, 90 of 90 each), and the rows are met. Sample 1 at ss gives 0.8977 V and 0.1987 V, and as a transient start-up it had settled at 0.898 V.
5. With substrate taps added to ff_amp, Magic lists its devices in another order, and ngspice hands out each sample's seeded mismatch draws in netlist order, so ff_amp's devices drew new values, and sample 30 at ss found no operating point at the first point of either sweep. An operating point of the same deck with the same options converged to VOUT = 0.9002 V and VIN - WELL = 0.202 V, and a gmin of 1e-12 or a 1 TOhm shunt on every node gave the same point within 1.1 mV; at reltol 1e-5 the sweep found none for sample 29 either, which converges at 1e-4, so the tighter tolerance does not separate the two. The sweeps now also start the well 0.2 V below the supply (`.nodeset`): every sample of regulation and well_level converges at every corner (signoff run, spec 22 of 22 met), and sample 30 at ss gives 0.8993 to 0.9005 V and 0.2018 to 0.2024 V.
