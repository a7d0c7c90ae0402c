# AbidingRail

AbidingRail is a capacitor-less LDO regulator for IHP SG13G2. It turns a noisy 1.15 to 1.32 V digital rail into a quiet 0.90 V rail for the biopotential front end of a wearable chip, from 10 uA to 10 mA in two load ranges selected by a pin. Its supply rejection above a few hundred hertz comes from bulk-driven feed-forward: a non-inverting amplifier drives the n-well of the sg13_lv PMOS pass device with the supply ripple times K (about 5 to 7), so that the ripple reaching the output through the pass device's source, gate and well cancels. A replica of the pass device measures the load current and trims K through a triode PMOS in the amplifier's gain network.

```
 VIN ──┬───────────────┬──────────────────┬─────────────────────────┐
       │          level_shift          ff_amp (K, clamped)           │ source
       │  VP = VIN-0.20 V ─────────►(+)     ├──── WELL ──► pass_device ──┬── VOUT
       │  VQ = servo out ─R1a─r_ff─►(-)─R2──┘              │ gate  │     │ 50 pF
       │                      ▲ VTRK (PMOS diode on VPT)    │ SENSE ▼     │ load
       │                 load_tracker ◄──────── 1:N replica current       │
 VREF ─┼──►(-) error_amp ─EAOUT─► gate_buffer ───── GATE ──┘             │
       │   (+)▲  C_M + R_M       (NMOS shift, PMOS follower)              │
       │     FB ◄── divider (5 over 4 rppd units, C_FF across the top) ◄──┤
 IBIAS ┴──► bias ──► every block, bias-good;  RANGE ──► bias     bleeder ─┘
```

## Results

The table gives the worst figure over the three corners (tt at 1.20 V and 27 C, ss at 1.15 V and 0 C, ff at 1.32 V and 85 C) from `signoff run signoff/abidingrail.toml`, simulated from the schematic with the kit's models, estimated wire loads and the pass device's well junction. No block is drawn yet, so no figure comes from an extracted layout, and the model does not exist yet. The mismatch rows are judged with 30 fixed-seed samples at each corner.

| row | limit | worst | where | status |
| --- | --- | --- | --- | --- |
| PSRR at 10 Hz, active, 10 mA | at least 46 dB | 13.6 dB (58.6 at tt) | ss | missed |
| PSRR at 100 kHz, active, 10 mA | at least 32 dB | 30.1 dB (46.1 at tt) | ss | missed |
| PSRR at 1 MHz, active, 10 mA (stretch) | at least 20 dB | 8.2 dB | ss | missed |
| PSRR at 10 kHz, sleep, 1 mA | at least 30 dB | 30.3 dB | ff | met |
| well below source under 10 mV ripple at 100 kHz | at most 0.3 V | 0.251 V | ss | met |
| feed-forward output below its supply under ripple | at least 0.1 V | 0.145 V | tt | met |
| dc well shift, both ranges, 3 sigma | 0.18 to 0.22 V | 0.168 to 0.218 V over the runs that converge | ff (low), ss (high) | missed low; some runs find no operating point |
| output at 1.15 V over both ranges, 3 sigma | 0.864 to 0.936 V | 0.8834 to 0.9086 V over the runs that converge | ss (low), ff (high) | open, 11 runs at ss find no operating point |
| load step 0.5 to 10 mA, 1 us edges | at most 100 mV | 38.8 mV | ff | met |
| settling within 1 % after the edge | at most 2 us | 0.085 us | ss | met |
| regulation loop phase margin, active | at least 45 deg | 69.3 deg | ff | met |
| regulation loop phase margin, sleep | at least 45 deg | 69.2 deg | tt | met |
| feed-forward amplifier loop phase margin | at least 45 deg | 49.4 deg | ff | met |
| level shift loops' phase margin | at least 45 deg | 54.1 deg | ss | met |
| output error after start-up | at most 4 % | 0.16 % | ss | met |
| well below source during start-up | at most 0.3 V | 0.294 V | tt | met |
| quiescent current, active (tt) | at most 120 uA | 86.6 uA | tt | met |
| quiescent current, sleep (tt) | at most 12 uA | 8.25 uA | tt | met |
| range change under 1 mA (stretch) | at most 20 mV | 182 mV | ff | missed |
| whole circuit, settled output error, tt | at most 4 % | 0.30 % | tt | met |
| whole circuit, settled output error, every corner | at most 4 % | 0.82 % | ss | met |
| model against transistors, PSRR at 100 kHz | at most 3 dB | | | not built |

The 1 uA that the bench sources into IBIAS comes on top of the quiescent current. The recorded runs with no locked row gave, at tt: K = WELL/VIN of 5.4, 5.5 and 6.0 at 0.5, 1 and 10 mA against an optimum of 6.4, 6.5 and 6.9 (ff_gain, equal within 2% at 1 kHz and 100 kHz), 26.8 dB at 100 kHz and 24.8 dB in sleep at 10 kHz with the well on VP (psrr_no_ff), and a divider ratio of 0.444 that falls to 0.378 at 5 MHz with 6.4 degrees of lead (divider_ac). Every open item, with its figure and reason, is in signoff/pending, and the attempts on each missed row are in doc/failures.md.

## How it works

The error amplifier drives the pass gate through a PMOS source follower, so the gate is referenced to ground and supply ripple reaches the output at low frequency unless the loop removes it. At 10 Hz the rejection is close to the feedback factor (4/9) times the amplifier's gain, which is why the amplifier has low-voltage cascodes on both output branches (about 60 dB at tt). Above a few hundred hertz the loop's gain falls, and the feed-forward path takes over. The level shift makes VP = VIN - 0.20 V with unity ripple gain, ff_amp amplifies VP by K = 1 + R2/(R1a + r_ff) into the well, and a slow gm-C servo (corner near 30 Hz) holds the well's dc level at VP. The load tracker turns the replica current into the gate voltage of r_ff, a triode PMOS, so that K rises with the load as the pass device's optimum K does.

The bias block copies IBIAS into every block through two gate lines: VBN for the sleep legs and VBNA, which carries VBN in the active range and 0 V in sleep, for the legs that the active range adds. VBNA ramps over about 2 us and joins only after bias-good, about 40 us after the bias is up. Until then the well is held near VIN by a weak pull-up and the servo's integrator is preset, so that the well starts at VP.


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
