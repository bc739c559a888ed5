# bowvane

Bowvane is a SKY130 hard macro for the receiver of a 2.4 GHz ISM radio: a 2.44 GHz low-noise
amplifier with its own constant-gm bias and a power-down pin. Its input is matched by capacitive
feedback through the gate-drain capacitance of the input device, with no source-degeneration
inductor, as in the capacitive-feedback LNA of Shahroury and Wu ("A 1-V RF-CMOS LNA design utilizing
the technique of capacitive feedback matching network", INTEGRATION, the VLSI journal, 2008,
Sections 2 to 4). It runs from 1.62 to 1.98 V over -40 to 85 C.

```
 RFIN --Lg--+-- C1 --+-- M1 gate                         VDD
   (pad)    |        R2 (bias)    M1 drain -- R1 -- L2 ---+
            |                        |
            |                        +-- Cc --+-- M2 gate <-- RB2 + ix (bias) -- VS4
 PD --> reference --> bias distribution       |
        (beta multiplier,  (M1's bias trimmed at      M2 drain --> M4 (follower) --+-- Co -- RFOUT
         level start-up)    M1's drain voltage, M3    M3 (PMOS load)               M5 (sink)
                            and M5 mirrors, R2, RB2,
                            bypass, wake one-shot)
```

The coils Lg (6.6 nH) and L2 (4 nH) sit outside the core and are simulated as lumped inductors with
Q = 10 at 2.44 GHz and their series loss. Lg is chosen against the drawn core's gate capacitance
(see Input match against the drawn gate in doc/).

The RF core (bowvane_rf: M1 to M5, R1, C1, Cc, Co and the power-down switch) is drawn by
layout/bowvane_rf.tcl in Magic from the kit's own device generators, 206 by 54 um. The reference
and the bias distribution are schematics. The macro has no logic: PD acts through transistor
switches and the wake is self-timed.

![bowvane_rf](doc/bowvane_rf_layout.png)

## Results

All figures come from `.ci/run` on a clean clone of commit 9b0c336 beside the shared folder, with
an empty HOME, at the worst of the five corners unless a corner is named. The corners are tt
(1.8 V, 27 C), ss (1.62 V, -40 C, res and cap high), ss_hot (1.62 V, 85 C, res and cap high), ff
(1.98 V, 85 C, res and cap low) and sf_cold (sf, 1.62 V, -40 C, res and cap high). In every figure
the core is signoff's capacitance-only extraction of the drawn layout, and the reference and bias
are schematics. The sp, noise, nfmin and function benches add M1's calculated gate and source
resistance to that extraction ("extracted + R" below); the other benches use the extraction as it
is. signoff's table prints every row of signoff/bowvane.toml as "on the schematic", although its
values.csv and each run's netlist show the core extracted (listed in signoff/pending).

| Figure | Limit | Result | Corner | Netlist |
|---|---|---|---|---|
| S21 at 2.44 GHz | at least 10 dB | 17.72 dB | ss | extracted + R |
| S21 over 20 mismatch samples | at least 10 dB | 14.92 dB | ss, sample 18 | extracted + R |
| S21 over 20 mismatch samples | at least 10 dB | 16.90 dB | ss_hot, sample 18 | extracted + R |
| S21 over 20 mismatch samples | at least 10 dB | 15.48 dB | sf_cold, sample 18 | extracted + R |
| S21 of the core on its own bench (s21_core) | at least 10 dB | 18.13 dB | ss | extracted |
| S11, 2.40 to 2.48 GHz | at most -7 dB | -13.96 dB | ff | extracted + R |
| S11 at ff, -40 C, 1.98 V (crossing) | at most -7 dB | -13.09 dB | ff, -40 C | extracted + R |
| NF at 2.44 GHz | at most 5 dB | 3.43 dB | ss_hot | extracted + R |
| NF minus NFmin (stretch) | at most 0.3 dB | 0.36 dB, missed | tt | extracted + R |
| least mu, 0.1 to 20 GHz | at least 1 | 1.0071 | ff | extracted + R |
| wake-up, worst of three PD sequences | at most 1 us | 0.51 us | ss | extracted |
| wake-up over 10 mismatch samples | at most 1 us | 0.53 us | ss, sample 5 | extracted |
| power-down current | at most 5 uA | 0.29 uA | ff | extracted |
| supply current | at most 13 mA | 6.78 mA | tt | extracted |
| transient gain of a -30 dBm tone | at least 10 dB | 18.87 dB | tt | extracted + R |
| transient gain of a -30 dBm tone | at least 10 dB | 15.12 dB | sf_cold | extracted + R |
| start-up after a slow supply ramp | 0.98 to 1.02 | 1.000 | every corner | extracted |
| trim loop phase margin | at least 45 deg | 57.2 deg | ss | extracted |
| trim loop phase margin, bypass closed | at least 45 deg | 57.8 deg | ss | extracted |
| sizing script's Re[Zin] against ngspice | at most 20% | 1.90% | tt | schematic |
| model S21 against transistors | at most 0.5 dB | not built | | |
| model IIP3 (stretch) | at least -10 dBm | not built | | |

S21 at tt is 21.15 dB and the core's own bench gives 21.57 dB at tt. The drawn core loses about
2.6 dB of S21 to wiring capacitance inside the kit's transistor layout (see Wiring capacitance of
the drawn core in doc/). The crossings outside CI are recorded in doc/crossings.rst, and every row
holds there. The whole CI run took 2 min 6 s on 8 cores. The open items are listed in
signoff/pending, which CI prints.

M1's gate and source resistance are calculated, not extracted, because the extraction is
capacitance only and the kit's MOS model has no gate resistance. bowvane/resistance.py reads the
drawn geometry from the `set` lines at the top of layout/bowvane_rf.tcl and the kit's sheet and
contact resistances from its Magic technology file. It gives 3.18 ohm at the gate (the poly of 60
fingers of 5 um contacted at both ends, 112 poly contacts at each end and the metal buses) and
0.60 ohm at the source (diffusion contacts, vias and the metal2 plates to the tap ring). Every other
resistance of the core is either a device (R1) or not included: signoff's extraction carries no
wire resistance.

## Set-up and use

Two commands do all the set-up on a fresh machine of this kind. The first runs the sign-off of the
whole macro, and the second passes the tests (the measurement tests, then the same sign-off):

    make
    make check

`make check` is the test command, and `.ci/run` calls it.

| Target | Runs |
|---|---|
| `make layout` | draws the core with Magic into build/layout (`make layout-png` renders doc/bowvane_rf_layout.png from it) |
| `make size CORNER=tt` | sizing of M1, M2 and M3 from the kit's device data; prints Qf, Ceff, Re[Zin], the least Re[Z] at RFIN and the least mu of the nodal model |
| `make sp CORNER=ss` | S-parameters, 0.1 to 20 GHz, read through scikit-rf; also vd2, vds5, the voltage across RB, the pair's VDS, pg and the supply current |
| `make nf CORNER=ff` | NF from .noise with a 50 ohm source at 290 K, then NFmin from a source-impedance sweep |
| `make wake` | PD falling to settled bias, worst of three PD sequences |
| `make idd`, `make pd`, `make startup`, `make function` | the other benches |
| `make crossings` | the shortest benches at the eight crossings of crossings/bowvane_crossings.toml, outside CI |
| `make model`, `make datasheet` | not built yet, listed in signoff/pending |
| `make test` | the Python tests alone |

Every bench target runs one bench through `signoff sim` on signoff/bowvane.toml at the corner given
by `CORNER` (default tt), with the drawn core extracted. The trim loop's benches are `signoff sim
signoff/bowvane.toml loop loop_bypass --corner tt`.

## Tools

| Tool | Use |
|---|---|
| ngspice 45 | every simulation, one thread a run |
| Magic 8.3 | draws the core from the kit's device generators; signoff runs its DRC and extraction |
| netgen | LVS, run by signoff |
| KLayout | the kit's DRC deck, run by signoff; the layout picture |
| Python 3.11 with numpy and scikit-rf (versions in requirements.txt) | measurements, sizing script, resistance calculation, tests (pytest) |
| signoff | the project's sign-off; `make` and `make check` run it |
| SKY130 (sky130A under PDK_ROOT) | device models, device generators, DRC rules and the standard-cell inverter that drives PD in the benches |

signoff judges every row of the specification at every corner, signoff/bowvane_rf.toml judges the
drawn core (DRC in the kit's KLayout deck and Magic's full rules, LVS, extraction and s21_core), and
`make signoff` runs both. The last line of each run is its verdict, and only SIGNOFF PASS is signed
off. While rows stand in signoff/pending the verdict is SIGNOFF OPEN. The core's configuration ends
SIGNOFF PASS; the macro's ends SIGNOFF OPEN until the model is built.

## Files

| Path | Contents |
|---|---|
| circuits/bowvane_ref.spice | constant-gm beta-multiplier reference with start-up and power-down switches |
| circuits/bowvane_bias.spice | M1's bias with its trim loop, mirrors for M3 and M5, R2, RB2, offset current, bypass switches, wake one-shot, PD pull-downs |
| circuits/bowvane_rf.spice | M1 to M5, R1, C1, Cc, Co and the PD switch, the schematic that the layout matches |
| circuits/bowvane.spice | the top subcircuit with the three leaves and the two coils |
| layout/bowvane_rf.tcl, layout/render.py | the core's Magic script; the picture's renderer |
| benches/ | ngspice decks, one for each bench (sp_core.sp for the core's own configuration) |
| bowvane/measure.py, bowvane/post.py | measurements from the benches' output |
| bowvane/resistance.py | M1's calculated gate and source resistance, inserted into a copy of the extraction for the sp, noise, nfmin and function benches |
| bowvane/loop.py | the trim loop's gain and phase margin by voltage and current injection at one break |
| bowvane/sizing.py | the sizing script and the rezin command bench |
| signoff/ | the two configurations, the locked limits and the pending list |
| crossings/ | the crossing configuration, outside CI |
| tests/ | Python tests, their inputs in tests/cases and the planted faults in tests/faults (startup_dead in the reference, cc_unflipped in the layout) |
| doc/ | the design review table, the crossings, the layout picture and notes on design failures met while building |
