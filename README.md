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

The datasheet, doc/datasheet.md, gives every row of the specification with its limit, worst figure, corner and netlist, the typical curves, the recorded runs and the behavioural model's records. `make datasheet` writes it from the last `make corners`, `make compare` and `make model`, and the tables below agree with it. They give the worst figure over the three corners (tt at 1.20 V and 27 C, ss at 1.15 V and 0 C, ff at 1.32 V and 85 C). The figures in the column "core extracted" come from `signoff run signoff/abidingrail.toml`, with pass_device, level_shift and ff_amp simulated from their extracted layouts and every other block from its schematic, with the kit's models, estimated wire loads between blocks and the pass device's well junction. The column "schematic" comes from the same benches with every block from its schematic (`make compare`, which runs `signoff sim --schematic`). signoff labels every row "on the schematic" while any block is undrawn. The mismatch rows are judged with 30 fixed-seed samples at each corner.

Rows that count with the core extracted, and the loop rows of the drawn blocks:

| row | limit | schematic | core extracted | status |
| --- | --- | --- | --- | --- |
| PSRR at 10 Hz, active, 10 mA | at least 46 dB | 58.9 dB at ss (61.4 tt, 65.3 ff) | 58.9 dB at ss (61.4 tt, 65.3 ff) | met |
| PSRR at 100 kHz, active, 10 mA | at least 32 dB | 41.6 dB at ss (42.7 tt, 43.2 ff) | 40.3 dB at ss (41.4 tt, 42.0 ff) | met |
| PSRR at 1 MHz, active, 10 mA (stretch) | at least 20 dB | 9.2 dB at ss | 7.4 dB at ss | missed |
| PSRR at 10 kHz, sleep, 1 mA | at least 30 dB | 47.4 dB at tt | 47.0 dB at tt | met |
| regulation loop phase margin, active | at least 45 deg | 66.5 deg at ff | 67.4 deg at ff | met |
| regulation loop phase margin, sleep | at least 45 deg | 64.8 deg at tt | 66.2 deg at tt | met |
| feed-forward amplifier loop phase margin | at least 45 deg | 56.4 deg at tt (60.3 ss, 63.0 ff) | 52.7 deg at tt (56.2 ss, 59.9 ff) | met |
| level shift loops' phase margin | at least 45 deg | 58.0 deg at ff (60.1 tt, 60.5 ss) | 57.0 deg at ff (59.4 tt, 61.2 ss) | met |

The other rows, with the core extracted:

| row | limit | worst | where | status |
| --- | --- | --- | --- | --- |
| well below source under 10 mV ripple at 100 kHz | at most 0.3 V | 0.259 V | ss | met |
| feed-forward output below its supply under ripple | at least 0.1 V | 0.135 V | ss | met |
| dc well shift, both ranges, 3 sigma | 0.18 to 0.22 V | 0.1931 to 0.2056 V | ff (low), ss (high) | met |
| output at 1.15 V over both ranges, 3 sigma | 0.864 to 0.936 V | 0.8886 to 0.9090 V | ff | met |
| load step 0.5 to 10 mA, 1 us edges | at most 100 mV | 41.8 mV | ff | met |
| settling within 1 % after the edge | at most 2 us | 0.079 us | ss | met |
| output error after start-up | at most 4 % | 0.076 % | ss | met |
| well below source during start-up | at most 0.3 V | 0.237 V | tt | met |
| quiescent current, active (tt) | at most 120 uA | 88.5 uA | tt | met |
| quiescent current, sleep (tt) | at most 12 uA | 9.2 uA | tt | met |
| range change under 1 mA (stretch) | at most 20 mV | 143.8 mV | ff | missed |
| whole circuit, settled output error, tt | at most 4 % | 0.30 % | tt | met |
| whole circuit, settled output error, every corner | at most 4 % | 0.35 % | ss | met |
| model against transistors, PSRR at 100 kHz (model) | at most 3 dB | 0.65 dB (0.57 tt, 0.16 ff) | ss | met |

The 1 uA that the bench sources into IBIAS comes on top of the quiescent current. Every mismatch sample of regulation and well_level now finds its operating point, because the sweep's first point starts Newton's method from VOUT = 0.9 V and the well 0.2 V below the supply (doc/failures.md). The recorded runs with no locked row, each with the core extracted (`make corners`), are in the datasheet with their figures. K = WELL/VIN lies within 7.0 % of the pass device's optimum at every corner (ff_gain), the error amplifier keeps at least 53.4 dB at 10 Hz (ea_window), and a load step between 10 uA and 1 mA in sleep moves VOUT by at most 160 mV (load_step_sleep). With 30 mV of ripple instead of 10 mV the well falls up to 0.360 V below the source (ripple), so 10 mV is the ripple that the datasheet allows. The supply_step run steps VIN by 20 and 50 mV both ways: the well recovers from every step within 3.0 to 9.7 ms, but the clamps hold it about 0.30 V below the source rather than 0.28 V, so a 20 mV drop takes it to 0.29 to 0.32 V and a 50 mV drop briefly to 0.39 to 0.44 V, and a 50 mV rise leaves ff_amp 0.06 V of headroom (design review finding 3, open in signoff/pending). The crossed corners are in doc/corner_crossings.md, every open item with its figure and reason is in signoff/pending, and the attempts on each missed row are in doc/failures.md.

## How it works

The error amplifier drives the pass gate through the gate buffer, an NMOS source follower that lifts EAOUT by one VGS followed by a PMOS source follower, so the gate is referenced to ground and supply ripple reaches the output at low frequency unless the loop removes it. At 10 Hz the rejection is close to the feedback factor (4/9) times the amplifier's gain, which is why the amplifier has low-voltage cascodes on both output branches (about 60 dB at every corner). The NMOS shift keeps EAOUT inside the cascodes' window: at ss and 10 mA the pass gate sits near 0.58 V, and without it EAOUT would have to fall to 0.13 V. The shift is a 40/0.5 um device deep in weak inversion, whose threshold falls from ss and 0 C to ff and 85 C, so it shifts by 0.22 V where EAOUT needs lifting and by 0.13 V where the window's top is close.

Above a few hundred hertz the loop's gain falls, and the feed-forward path takes over. The level shift makes VP = VIN - 0.20 V with unity ripple gain, ff_amp amplifies VP by K = 1 + R2/(R1a + r_T + r_ff || R_par) into the well, and a slow gm-C servo holds the well's dc level at VP. The load tracker turns the replica current into the gate voltage of r_ff, a triode PMOS, so that K rises with the load as the pass device's optimum K does, and r_T, a triode PMOS on a fixed current, rises with temperature so that K falls from ss and 0 C to ff and 85 C as the optimum does. Clamps push the well back once it leaves VIN - 0.28 V to VIN - 0.12 V, and add no conductance to the gain network inside that window. They can put at most a quarter of a microampere into the gain tap, so after a supply step they hold the well about 0.30 V below the source until the servo has caught up (supply_step run), and the lower clamp's mirror carries 4 pF so that its loop stays stable once it engages.

The bias block copies IBIAS into every block through two gate lines: VBN for the sleep legs and VBNA, which carries VBN in the active range and 0 V in sleep, for the legs that the active range adds. VBNA ramps over about 2 us and joins only after bias-good, about 40 us after the bias is up. Until then the well is held near VIN by a weak pull-up and the servo's integrator is preset, so that the well starts near VP at tt and ss. At ff the preset ends before the well reaches VP. In the start-up run (core extracted) the well falls at most 0.116 V below the source there, and when the run ends at 210 us it is 0.086 V below the source in the active range and has moved by about 3 mV in the last 160 us. At that rate the servo would need about 5 ms to bring the well into its 0.18 to 0.22 V window. The supply ramp that the part allows, and the order in which VREF and IBIAS must arrive, are in the datasheet's operating conditions.


## Behavioural model

model/abidingrail.va writes the regulator as its equations, in continuous-time Verilog-A that OpenVAF compiles (`make osdi`, into build/model). Every simulation of signoff/abidingrail.toml loads it through `[spice] osdi`. The module `abidingrail_va` has the pins VIN, VOUT, VSS, VREF and RANGE, and each part has its own parameters, with a set for each range where the range changes them:

| part | equation | parameters from |
| --- | --- | --- |
| divider | R_top and R_bottom, C_FF across R_top and the FB node's capacitance | the divider alone, ac from each port |
| error amplifier | I = I_lim tanh(gm (FB - VREF - V_os) / I_lim) + g_vin (VIN - VIN0) - g_o (EAOUT - E0), with I_lim for sourcing and sinking, into EAOUT's capacitance; C_M and R_M in series from EAOUT to VOUT | error_amp alone at the 10 mA (active) and 1 mA (sleep) operating points: ac from each port and a sweep of FB by 0.1 V each way |
| gate buffer | a follower, I = gm_b (EAOUT - E0) + g_vin (VIN - VIN0) - g_o (GATE - G0), that sources no more than its pull-up | gate_buffer alone, both ranges |
| pass device | I_D = I_s ln^2(1 + e^x) tanh(V_SD / V_sat) (1 + lambda V_SD), x = (V_SG - V_t + eta (VIN - WELL)) / (2 n U_T), and C_gs, C_gd, C_gb, C_sb, C_db | pass_device with the bleeder and the tracker: Id, gm, gmb and gds exact at 10 mA, the VSG for 0.5 mA and a sweep of V_SD |
| feed-forward | WELL = VQ + K(I) (VP - VQ) through one pole at f_K, with VP = VIN less the well's dc drop, and K = k0 + k1 u + k2 u^2 with u = ln(I / 1 mA) | level_shift, ff_amp and load_tracker driving the pass device's well, with the gate and output held, at three loads a range: WELL/VIN from 1 Hz to 1 MHz |
| servo | dVQ/dt = w_i (WELL - VP), which puts the well's corner at w_i (K - 1) | the same runs |
| tracker | the load current that K sees follows the pass current after tau | the same runs, driven from the gate |
| range | RANGE picks each range's set, with the active legs joining and leaving at their own time constants | bias alone with RANGE toggled, the current of one active leg's unit device |

The `model` bench (`signoff sim signoff/abidingrail.toml model`, a command bench that lists every block in `cell`) makes all of these runs at its corner through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, so the drawn blocks are simulated from their extracted netlists. abidingrail/model_bench.py fits the parameters (abidingrail/model_fit.py, tested on networks of known values in tests/test_model_fit.py), writes the model card into the run's folder and runs the model and the transistors in the same surroundings. The row model_psrr compares their PSRR at 100 kHz and 10 mA:

| PSRR | tt model / transistors | ss | ff |
| --- | --- | --- | --- |
| 10 Hz, 10 mA | 61.3 / 61.4 dB | 58.8 / 58.9 dB | 65.6 / 65.3 dB |
| 100 kHz, 10 mA (model_psrr) | 42.0 / 41.4 dB, 0.57 dB apart | 40.9 / 40.3 dB, 0.65 dB apart | 42.2 / 42.0 dB, 0.16 dB apart |
| 1 MHz, 10 mA | 7.7 / 8.0 dB | 6.9 / 7.4 dB | 8.0 / 8.3 dB |
| 10 kHz, sleep, 1 mA | 47.5 / 47.0 dB | 47.2 / 47.7 dB | 48.3 / 49.2 dB |

With K set to 1, the model gives 26.4 dB at 100 kHz and tt, against 26.7 dB from the transistors with the well on VP (psrr_no_ff run). The planted fault of the parameter script reads the feed-forward runs lightest load first, so that the model's K at 10 mA is the K at 0.5 mA. It is not caught, and stands as a listed miss in signoff/pending with its figures: model_psrr stays met with it at every corner, because at 100 kHz the ripple that the feed-forward leaves is set by K's lag (6.8 degrees from its 840 kHz pole in the tt card) more than by its size. The model's equations also allow a second state, with the servo on the ground rail and the well on VIN, where a run that falls back to the transient operating point can land (doc/failures.md has the figures). Decks that use the model set `.nodeset v(vin)=VDD v(vout)=0.9`, as the model bench and the records do.

`make model` runs the model bench at the three corners and then the long records on the model, each a target of its own (`make records CORNER=tt`), whose JSON figures and plots go to build/model/records: the output spectrum under a seeded pseudo-random digital load (1 to 10 mA, a level each cycle of a 25 MHz clock, 1 ns edges, 1 ms) with 10 mV of 100 kHz ripple, 120 toggles of RANGE under 1 mA with the same ripple, and the load step of the load_step bench drawn with the transistors' record. Their figures are in the datasheet. The model has no clamps on the well and switches each block's parameters smoothly at a range change, so it gives 14 to 17 mV where the transistors' range_change run gives 113 to 144 mV, most of it in the first 30 ns after the pin moves, whose cause was not found (doc/failures.md); the toggles record shows the spread that the ripple's phase adds and not the size of a range change.

## Layout

Three blocks are drawn, each by a short script in layout/ that places the kit's PCells one at a time through the klayout module and draws the wiring with the same module. The wiring uses the klayout module rather than gdstk, so that one library writes the whole GDS and the PCells need no conversion between libraries.

| block | size | matching |
| --- | --- | --- |
| pass_device | 37.65 x 88.27 um | fingers with the sense replica among them and dummies at the ends, the bleeder dummy in the same n-well, a ring of well taps on WELL |
| ff_amp | 139.70 x 153.78 um | input pair in common centroid, the twelve gain-network units interleaved, r_T and r_ff in VQ's well beside them, the lower clamp's 4 pF above the Miller network |
| level_shift | 208.42 x 221.85 um | R_a and R_b interleaved between dummy strips, the servo pair and the VP amplifier's pair in common centroid, the 20 pF integrator as three MIM units |

![pass device](doc/pass_device.png) ![ff_amp](doc/ff_amp.png) ![level shift](doc/level_shift.png)

`make layout` fails on any DRC error or LVS mismatch, and on any part of an N+ active outside the n-well that lies over 20 um from a substrate tap. The kit's deck passes an N+ active for latch-up rule LU.b when any part of it is that close, so layout/latchup.py (tested in tests/test_latchup.py) checks every part. The extracted netlists come from `signoff extract` (Magic), and layout/fingers.py then makes them fit to simulate in three ways, each tested in tests/test_fingers.py. Parallel fingers on the same four nets become one device with ng, with their junction areas summed. The rppd strips of a resistor become sections of one 393.5 um unit, as in the schematic, with the capacitance of the dropped joints split between the section's ends, because ff_amp's 125 joints left the operating point at ss and 0 C without a solution. Couplings under 0.1 fF go to VSS at both ends, which made the well_level bench fifteen times faster (161 s to 11 s at tt) with its results unchanged to a microvolt. In signoff/abidingrail.toml the three blocks have their `layout` and `extracted` keys, so every bench simulates them from these netlists, and each has a configuration of its own (signoff/pass_device.toml, signoff/ff_amp.toml, signoff/level_shift.toml).

Extraction gives no well diode, so the top level keeps the kit's ddnwpsub at the drawn n-well's size (37.15 x 86.27 um), about 225 fF at 1.0 V reverse at tt. The extracted WELL net carries 131 fF of wiring, of which 7 fF goes to the substrate, and the diode is used beside it. The nets between blocks keep an estimated 20 fF each (50 fF on the bias lines) for the top-level wiring, which is not drawn yet.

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
| `make layout` | draws pass_device, ff_amp and level_shift (GDS in build/layout), runs the kit's KLayout DRC on one thread, the substrate-tap check and the kit's LVS on each, extracts each with `signoff extract`, joins the extracted devices (below) and simulates each block's bench from its extracted netlist at tt |
| `make layout-png` | the small layout pictures in doc/ |
| `make osdi` | compiles model/abidingrail.va with OpenVAF into build/model/abidingrail.osdi, which every simulation of signoff/abidingrail.toml loads |
| `make corners` | `signoff run` of every bench at the three corners, with the fixed-seed mismatch runs, then ff_gain, ea_window, load_step_sleep, range_change, well_supply and supply_step at every corner (supply_step into build/supply_step) |
| `make runs` | the recorded runs with no locked row at tt: ff_gain, divider_ac, psrr_no_ff and ea_window |
| `make compare` | psrr and loop_gain at every corner from the schematic and with the core extracted, for the table above |
| `make crossings` | each block's shortest bench at the crossed corners (doc/corner_crossings.md), outside CI |
| `make model` | the model bench at the three corners (build/model/bench), then the long records on the model at each corner (build/model/records) |
| `make records CORNER=tt` | the three long records on the model at one corner, from the card that the model bench wrote |
| `make datasheet` | writes doc/datasheet.md and its plots in doc/datasheet/ from the last `make corners`, `make compare` and `make model`; it starts no run |

The project needs `signoff`, the sign-off tool installed on this machine, together with ngspice 45, OpenVAF (`openvaf`) and the IHP SG13G2 kit under `PDK_ROOT`. `signoff run signoff/abidingrail.toml` judges every row of the specification at every corner. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the list in signoff/pending, which CI prints. Python packages (numpy, pytest, matplotlib) go into build/venv by `make setup`, and the layout scripts run in the Python that has the kit's klayout module (`PYTHON_EXE`, /opt/eda/bin/python by default).

## Layout of the repository

| folder | contents |
| --- | --- |
| spice/ | one hand-written subcircuit a file, the top level `abidingrail` and the generated sizes |
| benches/ | plain ngspice decks, one for each figure group |
| model/ | the behavioural model in Verilog-A |
| abidingrail/ | the Python tables, sizing, measurements (PSRR, phase margin, settling), post scripts and plots, the model bench and its fits, the long records and the datasheet generator |
| tests/ | pytest tests of the measurements and the sizing, with RC decks in tests/cases/ and planted faults in tests/faults/ |
| signoff/ | the sign-off configurations (the whole regulator and each drawn block), the locked copies of the limits and the pending list |
| layout/ | one drawing script per drawn block, their shared row and PCell helpers, the CDL writer for LVS, the substrate-tap check and the join of extracted devices |
| runs/ | the configuration of the crossed corners, with its own row pm_ff_amp_sleep_10u_ss_rc_bcs, run outside CI |
| doc/ | the datasheet and its plots (generated), the design review table, the design failures, the crossed-corner figures and the layout pictures |
