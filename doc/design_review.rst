Design review
=============

The plan was reviewed before any design work, by reading and hand calculation only, and the plan was fixed after each finding. A second set of cases came later from a reading of the plan and the specification. This table keeps each failing case, its severity, the fix (or the reason there is none) and the test or run that covers it.

A review of the first whole circuit on transistors, from its netlists, benches, a full sign-off run and kit device sweeps, added cases C1 to C8. Their figures come from ``signoff sim`` and ``signoff run`` of ``signoff/abidingrail.toml`` with pass_device, level_shift and ff_amp simulated from their extracted layouts and every other block from its schematic, unless a row says otherwise. Case C9 came from power-up runs outside the start-up bench's conditions.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - FB on the error amplifier's (-) input made the loop positive: a rise of FB lowered the gate, raised the pass current and raised FB further.
     - blocker
     - FB on (+), VREF on (-); C_M and R_M stay from VOUT to EAOUT.
     - ``regulation`` settles at 0.90 V; ``loop_gain`` fails on a loop whose low-frequency gain has the wrong sign.
   * - 2
     - Power-up with pseudo-resistor hold nodes left the servo unsettled for seconds to hours, and their conductance fell below the simulator's gmin.
     - blocker
     - A gm-C servo biased from IBIAS, corner near 30 Hz; until bias-good rises the integrator sits on VP and the well on VIN.
     - ``startup`` rows (``startup_vout``, ``startup_well``) from VIN = 0 with no operating point, both ranges.
   * - 3
     - Supply steps moved the well by (K - 1) times the step for as long as the servo took.
     - blocker
     - Servo corner near 30 Hz; the well is clamped to VIN - 0.28 V .. VIN - 0.12 V.
     - ``ripple`` rows and the ``supply_step`` run (VIN by 20 and 50 mV both ways, 1 us edges, each held 25 ms), at every corner. It first showed ff_amp oscillating at 2.2 MHz once the lower clamp engaged after a 50 mV drop, fixed with 4 pF on the clamp's mirror gate. The well now recovers from every step in 3.0 to 9.7 ms, but the clamps hold about 0.30 V, not 0.28 V: a 20 mV drop gives 0.29 to 0.32 V below the source and a 50 mV drop 0.39 to 0.44 V at its peak, and a 50 mV rise leaves ff_amp 0.06 V of headroom. This finding stays open (doc/failures.md, signoff/pending).
   * - 4
     - A ground-referenced r_ff gate made K far too high at the slow corner and too low at the fast one.
     - blocker
     - The replica current feeds a PMOS diode hung from a copy of VP, whose gate drives r_ff in the R1 leg.
     - ``ff_gain`` run (K at 1 kHz and 100 kHz against the optimum K over 0.5 to 10 mA at both supply ends and at 1 mA in sleep) at tt, ss and ff: K is within 7.0 % of the optimum everywhere (worst 4.7 % at tt, 7.0 % at ss and 0 C, 5.7 % at ff and 85 C, where K was about half the optimum before C2; ``make corners``, with the clamp capacitor in ff_amp).
   * - 5
     - The FB node's pole (222 kOhm against 80 to 340 fF) sat at 2 to 9 MHz, near the crossover.
     - major
     - cap_cmim C_FF across the upper five divider units.
     - ``divider_ac`` run (lag at 5 MHz) and ``pm_active``.
   * - 6
     - VQ's output impedance added to R1 and took 13 to 35% off K at 100 kHz.
     - major
     - VQ is driven by a follower whose output impedance is under 5% of the R1 leg at 100 kHz.
     - ``ff_gain`` run at tt, ss and ff: K at 100 kHz is within 5.4 % (worst in sleep at 1 mA and 1.32 V, ss) of K at 1 kHz at every load, supply end and corner.
   * - 7
     - At ff and 85 C the pass device leaked about 20 uA with its gate at VIN, more than the 10 uA minimum load can absorb.
     - blocker
     - A leakage-tracking bleeder (a scaled dummy of the pass device mirrored into VOUT), and a buffer pull-up that takes the gate to within 40 mV of VIN.
     - ``vout_high`` at the fast corner with 10 uA in sleep (``regulation``); ``pm_sleep`` at 10 uA (``loop_gain``).
   * - 8
     - The planned error amplifier currents could not give the planned crossover, so the loop alone gave 24 to 27 dB at 100 kHz and in sleep at 10 kHz.
     - major
     - Error amplifier at about 20 uA active and 1.5 uA in sleep; the 100 kHz and sleep rows rest on the feed-forward.
     - ``psrr`` and ``psrr_sleep``, and the ``psrr_no_ff`` run with the well on VP.
   * - 9
     - The load tracker's diode drew the replica current (3.3 uA at 10 mA) through R_b, the resistor that sets VP, which would lower VP by 0.67 V against a 20 mV window.
     - blocker
     - The diode hangs from VPT, a buffered copy of VP inside level_shift, and the level shift's current budget was redone for both ranges.
     - ``well_level`` rows over both ranges' loads, every corner with mismatch.
   * - C1
     - At ss, 0 C, 1.15 V and 10 mA EAOUT sat at 0.133 V, both devices of the cascoded sink were in triode, the amplifier's gain fell to 20 dB and PSRR at 10 Hz to 13.6 dB.
     - blocker
     - An sg13_lv_nmos follower (40/0.5 um, deep in weak inversion) lifts EAOUT by one VGS ahead of the PMOS follower. Its shift falls with the corner and the temperature, so the window's top stays under the PMOS cascode's headroom at ff. The window's hand budget is in the gate buffer's netlist.
     - ``ea_window`` run: the gain at 10 Hz and 10 mA is 61.3, 60.5 and 62.4 dB at tt, ss and ff and at least 53.4 dB at the other loads, with EAOUT from 0.355 V (ss, 10 mA) to 1.10 V (ff, 10 uA in sleep); the crossed corners in doc/corner_crossings.md hold too; ``psrr_10hz`` 58.9 dB at ss, 61.4 dB at tt and 65.3 dB at ff.
   * - C2
     - At ff K was 2.95 to 3.17 at 1 kHz and 3.56 to 3.86 at 100 kHz against an optimum near 6, because the clamps' output devices leaked about 1 uS into VM. At ss K was 6.2 against 7.4.
     - blocker
     - Clamps that subtract half their tail before a PMOS output mirror, so they add no conductance below their threshold; r_T, a triode PMOS on a fixed eighth of IBIAS, so that K follows the optimum over temperature; seven R2 units.
     - ``ff_gain`` at every corner and both supply ends (see entries 4 and 6); ``psrr_100khz`` 40.3 dB at ss, 41.4 dB at tt and 42.0 dB at ff.
   * - C3
     - 11 to 13 of the 90 mismatch samples of regulation and well_level found no operating point.
     - major
     - C1 mended, and the load is a current that folds back below 0.1 V, so Newton's method cannot take VOUT below ground. The failing samples had settled at the normal state as transient start-ups with their own seeds, so they were solver failures.
     - ``vout_low``, ``vout_high``, ``well_shift_low``, ``well_shift_high``: every sample at tt and ff and 28 of 30 at ss are measured, and the 3-sigma output spans 0.8886 to 0.9090 V; samples 6 and 28 at ss find no dc operating point where the sweep changes range, and settle at 0.896 to 0.898 V as transient start-ups with their own seeds, so the rows stay pending with three attempts (doc/failures.md).
   * - C4
     - The well shift's 3-sigma low was 0.168 V at ff and 85 C. The servo's NMOS mirror ran at 10 nA with its drains 0.5 V apart when hot, a 47 % gain error, and its devices were small.
     - major
     - A servo with a 16/4 um pair a side, every branch at 62.5 nA, a long NMOS mirror, and R_a and R_b 1 um wide; the pairs and resistor units are matched in the layout.
     - ``well_shift_low`` and ``well_shift_high``: means of 0.198 to 0.200 V at every corner with a sigma of 1.7 to 1.8 mV, and a 3-sigma span of 0.1931 to 0.2054 V over the samples that converge.
   * - C5
     - Load steps in the sleep range and the range change under 1 mA move VOUT by 100 to 160 mV.
     - minor here
     - Recorded; the range change is a stretch row.
     - ``load_step_sleep`` and ``range_change`` runs at every corner: load_step_sleep moves VOUT by 159.7, 140.3 and 138.9 mV at tt, ss and ff and settles within 1.7, 1.8 and 1.5 us; range_change moves it by 124.7, 113.4 and 143.8 mV.
   * - C6
     - The well's drop during start-up was 0.294 V at tt against 0.3 V.
     - minor
     - Each clamp's output limited to about 1/4 uA, and 2 pF from VIN to WELL, which holds the well while the weak pull-up is below its threshold.
     - ``startup_well``: 0.237 V at tt, 0.229 V at ss and 0.115 V at ff.
   * - C7
     - The AC benches printed no dc check, so a failed operating point could give a plausible but wrong figure.
     - minor
     - psrr, psrr_sleep and loop_gain write their dc VOUT, VIN, WELL and bias-good before each AC sweep, and their post script fails the run when VOUT is off 0.90 V by more than 4 % or bias-good is low.
     - ``tests/test_post.py`` (operating points 3.3 % and 4.7 % high and 3.7 % and 6.7 % low, bias-good low, and a missing or garbled file); every ``psrr``, ``psrr_sleep`` and ``loop_gain`` run prints ``vout_dc`` and ``well_shift_dc``.
   * - C8
     - With 30 mV of ripple at 100 kHz the clamps do not hold the well.
     - note
     - Stated as the ripple amplitude limit; 10 mV is the specification's.
     - ``ripple`` also runs 30 mV: the well falls 0.347, 0.360 and 0.330 V below the source at tt, ss and ff with 30 mV, against 0.254, 0.259 and 0.247 V with 10 mV.
   * - C9
     - A slow supply ramp, late VREF or IBIAS, or a dip short of 0 V upsets the well preset, leaving the well outside its window for milliseconds.
     - major
     - None; the datasheet states the conditions.
     - ``startup``, 10 us ramp only.
   * - C10
     - ff_amp's loop had 44.9 deg in sleep at 10 uA with ss transistors and bcs passives.
     - minor
     - R_Z raised from 120 to 200 kOhm.
     - Row ``pm_ff_amp_sleep_10u_ss_rc_bcs`` of runs/crossings.toml (``make crossings``): 48.1 deg.
