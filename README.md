# AbidingRail

AbidingRail is a capacitor-less LDO regulator for IHP SG13G2. It turns a noisy 1.15 to 1.32 V digital rail into a quiet 0.90 V rail for the biopotential front end of a wearable chip, from 10 uA to 10 mA in two load ranges selected by a pin. Its supply rejection above a few hundred hertz comes from bulk-driven feed-forward: a non-inverting amplifier drives the n-well of the sg13_lv PMOS pass device with the supply ripple times K (about 5 to 7), so that the ripple reaching the output through the pass device's source, gate and well cancels. A replica of the pass device measures the load current and trims K through a triode PMOS in the amplifier's gain network.

```
 VIN ──┬───────────────┬──────────────────┬─────────────────────────┐
       │          level_shift          ff_amp (K, clamped)           │ source
       │  VP = VIN-0.20 V ─────────►(+)     ├──── WELL ──► pass_device ──┬── VOUT
       │  VQ = servo out ─R1a─r_ff─►(-)─R2──┘              │ gate  │     │ 50 pF
       │                      ▲ VTRK (PMOS diode on VPT)    │ SENSE ▼     │ load
       │                 load_tracker ◄──────── 1:N replica current       │
 VREF ─┼──►(-) error_amp ──EAOUT──► gate_buffer ──── GATE ──┘             │
       │   (+)▲   C_M + R_M from VOUT                                     │
       │     FB ◄── divider (5 over 4 rppd units, C_FF across the top) ◄──┤
 IBIAS ┴──► bias ──► every block, bias-good;  RANGE ──► bias     bleeder ─┘
```

RESULTS

## Using it

Two commands set up the tools and run the main job, then the tests:

```
make setup sim RANGE=active
make test
```

`make sim RANGE=sleep` does the same for the sleep range. Other targets:

| target | what it does |
| --- | --- |
| `make tables` | sweeps sg13_lv NMOS and PMOS in ngspice at tt, ss and ff and writes gm/ID, gm/gds and gmb/gm tables to build/tables |
| `make sizes` | sizes the main devices from those tables and writes spice/sizes.spice (committed, generated) |
| `make sim RANGE=active\|sleep` | load regulation, PSRR from 10 Hz to 10 MHz and the load step at tt, with plots in build/plots |
| `make corners` | `signoff run` of every bench at the three corners, with the fixed-seed mismatch runs |
| `make runs` | the recorded runs with no locked row: ff_gain, divider_ac and psrr_no_ff at tt |
| `make layout`, `make model`, `make datasheet` | not built yet; each stops with an error and stands in signoff/pending |

The project needs `signoff`, the sign-off tool installed on this machine, together with ngspice 45 and the IHP SG13G2 kit under `PDK_ROOT`. `signoff run signoff/abidingrail.toml` judges every row of the specification at every corner. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the list in signoff/pending, which CI prints. Python packages (numpy, pytest, matplotlib) go into build/venv by `make setup`.

## Layout of the repository

| folder | contents |
| --- | --- |
| spice/ | one hand-written subcircuit a file, the top level `abidingrail` and the generated sizes |
| benches/ | plain ngspice decks, one for each figure group |
| abidingrail/ | the Python tables, sizing, measurements (PSRR, phase margin, settling), post scripts and plots |
| tests/ | pytest tests of the measurements and the sizing, with RC decks in tests/cases/ and planted faults in tests/faults/ |
| signoff/ | the sign-off configuration, the locked copy of the limits and the pending list |
| doc/ | the design review table and the design failures |
