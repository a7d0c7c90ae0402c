Design review
=============

The plan was reviewed before any design work, by reading and hand calculation only, and the plan was fixed after each finding. A second set of cases came later from a reading of the plan and the specification. This table keeps each failing case, its severity, the fix (or the reason there is none) and the test or run that covers it. A run marked *later* does not exist yet and stands in ``signoff/pending``.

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
     - ``ripple`` rows; the supply-step run is *later*.
   * - 4
     - A ground-referenced r_ff gate made K far too high at the slow corner and too low at the fast one.
     - blocker
     - The replica current feeds a PMOS diode hung from a copy of VP, whose gate drives r_ff in the R1 leg.
     - ``ff_gain`` run (K at 1 kHz and 100 kHz against the optimum K at 0.5, 1 and 10 mA), at every corner.
   * - 5
     - The FB node's pole (222 kOhm against 80 to 340 fF) sat at 2 to 9 MHz, near the crossover.
     - major
     - cap_cmim C_FF across the upper five divider units.
     - ``divider_ac`` run (lag at 5 MHz) and ``pm_active``.
   * - 6
     - VQ's output impedance added to R1 and took 13 to 35% off K at 100 kHz.
     - major
     - VQ is driven by a follower whose output impedance is under 5% of the R1 leg at 100 kHz.
     - ``ff_gain`` run: K at 1 kHz and 100 kHz within 10% of each other.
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
