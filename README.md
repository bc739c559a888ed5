# bowvane

Bowvane is a SKY130 hard macro for the receiver of a 2.4 GHz ISM radio: a 2.44 GHz low-noise
amplifier with its own constant-gm bias and a power-down pin. Its input is matched by capacitive
feedback through the gate-drain capacitance of the input device, with no source-degeneration
inductor, as in the capacitive-feedback LNA of Shahroury and Wu ("A 1-V RF-CMOS LNA design utilizing
the technique of capacitive feedback matching network", INTEGRATION, the VLSI journal, 2008,
Sections 2 to 4). It runs from 1.62 to 1.98 V over -40 to 85 C.

```
 RFIN --Lg--+-- Cb -- S1 --+-- S2 ----------------------------------------------------------+
   (pad)    |  RFINC       S3 to VSS   (bypass, closed in low gain)                         |
            +-- C1 --+-- M1 gate                         VDD                                |
                     R2 (bias)    M1 drain -- R1 -- L2 ---+                                 |
                                     |                                                      |
                                     +-- Cc --+-- M2 gate <-- RB2 + ix (bias) -- VS4        |
 PD, GS --> reference --> bias distribution   |                                             |
        (beta multiplier,  (M1's bias trimmed at      M2 drain --> M4 (follower) --+-- Co --+-- RFOUT
         level start-up)    M1's drain voltage, M3    M3 (PMOS load)               M5 (sink)
                            and M5 mirrors, R2, RB2,
                            bypass, wake one-shot)
```

The coils Lg (7.0 nH) and L2 (4 nH) sit outside the core and are simulated as lumped inductors with
Q = 10 at 2.44 GHz and their series loss. Lg and C1 are chosen against the drawn core's gate
capacitance with the bypass in place, and for the noise match (see Input match against the drawn
gate in doc/).

The whole macro is drawn. Each leaf has its own Magic script from the kit's device generators: the
RF core (bowvane_rf: M1 to M5, R1, C1, Cc, Co, the power-down switches and the gain step's bypass,
206 by 65.5 um), the reference (bowvane_ref, 113 by 28.5 um) and the bias distribution
(bowvane_bias, 106 by 70 um), each with the matching that its ratios need (see Design review,
rows 29 to 35). The top cell bowvane_macro places the three leaves, wires them on metal 3 and metal
4, and surrounds them with a ring of VSS on metal 2 under VDD on metal 5. It is 245 by 169.7 um
(0.042 mm2), and Magic writes its LEF. The macro has no logic to synthesise: PD and GS act through
transistor switches and a few transistor gates, and the wake is self-timed, so there is no RTL and
no OpenROAD flow.

A Verilog-A model of the macro without its coils, model/bowvane_core.va, gives its gain, input
match, noise, compression and wake in high gain, and its bypass with its own compression in low
gain, for system simulation. Its parameters are fitted at each corner from block runs of the
whole macro's extraction (see Verilog-A model in doc/).

![bowvane_macro](doc/bowvane_macro_layout.png)

## Ports and modes

The top subcircuit is `bowvane VDD VSS PD GS RFIN RFOUT` in circuits/bowvane.spice. It holds the
drawn macro, `bowvane_macro VDD VSS PD GS RFIN TANK RFOUT` in circuits/bowvane_macro.spice, and the
two coils. The macro's RFIN is the inner end of the gate coil (RFINC in the top subcircuit), and
TANK is the node where the tank coil meets R1.

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | supply | ground |
| PD | input | power-down, CMOS level of VDD, high = off |
| GS | input | gain step, CMOS level of VDD, high = low gain; PD overrides it |
| RFIN | input | RF input through the gate coil Lg, 50 ohm, AC coupled |
| RFOUT | output | RF output from the follower through Co, 50 ohm; in low gain the bypass switch sits on RFOUT after Co, so the load must return RFOUT to VSS at dc |

| PD | GS | Mode | Supply current at tt |
|---|---|---|---|
| low | low | high gain, the amplifier | 6.8 mA |
| low | high | low gain, the bypass from RFINC to RFOUT, amplifier off, reference and bias running | 0.36 mA |
| high | either | power-down | under 1 uA |

In low gain a series path joins RFINC (the node between Lg and C1) to RFOUT: Cb (0.5 pF), a series
switch, a shunt switch to VSS and a second series switch. Cb resonates with Lg once the off
amplifier's capacitance is counted, so the input stays matched. In high gain the series switches
are open and the shunt switch grounds their middle node. GS falling fires the wake one-shot as PD
falling does (see Gain step in doc/).

## Placing the macro

A chip places bowvane_macro from the GDS and LEF that `make layout` writes to build/layout, with
views/bowvane_macro.v as its black box in the chip's netlist and views/bowvane_macro.sym as its
xschem symbol. The coils go outside the macro, as in the subcircuit bowvane on which every row is
judged: Lg (7.0 nH, Q of 10) in series from the package's RF input to the macro's RFIN, and L2
(4 nH, Q of 10) from TANK to VDD. Each RF pin has a VSS pin on metal 3 beside it for the coils'
and the pads' return. VDD is the ring on metal 5, VSS the ring on metal 2, and PD and GS are on
metal 4 at the bottom edge; the datasheet's Macro section gives every pin's edge and span, read
from the LEF. PD and GS reach only transistor gates, and the LEF gives their gate area
(ANTENNAGATEAREA) for the chip's antenna repair.

Every RF row is taken with 150 fF from RFIN (the package side of Lg, not the macro's RFIN pin) and
from RFOUT to VSS for the pads, and the chip's pads stand in their place. The input match counts on
that capacitance: without it S11 is worse in both gains, and low gain's S11 misses its -10 dB row at
sf_cold. In low gain the bypass's second series switch has its drain on RFOUT after Co, and nothing
in the macro sets the dc level of the bypass's nodes, so the load must return RFOUT to VSS at dc:
the series switches turn on only while RFOUT sits near 0 V, and with RFOUT held at 0.9 V low gain
fails its S21 row at tt and ss. A next stage that biases its own input needs a coupling capacitor of
its own, with RFOUT still returned to VSS on the macro's side. High gain does not depend on RFOUT's
dc level. The project's benches run neither case: their pads are 150 fF and their 50 ohm load
returns to VSS.

```
bowvane_macro lna (.VDD(vdd), .VSS(vss), .PD(lna_pd), .GS(lna_gs), .RFIN(lna_rfinc),
                   .TANK(lna_tank), .RFOUT(lna_out));
```

## Results

doc/datasheet.md holds every row at every corner in each mode, the linearity of both modes, the
model's parameters, the macro's pins and the main curves. It is generated by `make datasheet` from
the last sign-off run and the last linearity run, and names both. The tables below give the worst
corner of each row from the sign-off run that the datasheet was made from (the CI run of commit 91d91cd on a clean clone, whose circuits, layout scripts, benches and
configurations are those of this commit). The corners
are tt (1.8 V, 27 C), ss (1.62 V, -40 C, res and cap high), ss_hot (1.62 V, 85 C, res and cap high),
ff (1.98 V, 85 C, res and cap low) and sf_cold (sf, 1.62 V, -40 C, res and cap high). In every
figure the whole macro is signoff's flat, capacitance-only extraction of its drawn layout: the three
leaves and the wiring between them. The sp, sp_low, noise, noise_low, nfmin, function,
compression_low and model benches add M1's calculated gate and source resistance to that extraction
("extracted + R" below), and the other benches use the extraction as it is. Every RF row is taken
with 150 fF from RFIN (the package side of Lg) and from RFOUT to VSS for the pads, and with the 50
ohm load returned to VSS; the input match counts on that capacitance (see Placing the macro).
signoff's table prints every row of signoff/bowvane.toml as "on the schematic", although its
values.csv and each run's netlist show the macro extracted (listed in signoff/pending).

High gain (GS low):

| Figure | Limit | Result | Corner | Netlist |
|---|---|---|---|---|
| S21 at 2.44 GHz | at least 10 dB | 17.05 dB | ss | extracted + R |
| S21 over 20 mismatch samples | at least 10 dB | 14.40 dB | ss sample 10 | extracted + R |
| S21 over 20 mismatch samples | at least 10 dB | 16.29 dB | ss_hot sample 10 | extracted + R |
| S21 over 20 mismatch samples | at least 10 dB | 15.43 dB | sf_cold sample 9 | extracted + R |
| S21 of the core on its own bench (s21_core) | at least 10 dB | 18.05 dB | ss | core extracted |
| S21 of the macro on its own bench (s21_macro) | at least 10 dB | 17.42 dB | ss | extracted |
| S11, 2.40 to 2.48 GHz | at most -7 dB | -12.70 dB | ff | extracted + R |
| S11 at ff, -40 C, 1.98 V (crossing) | at most -7 dB | -11.41 dB | ff, -40 C | extracted + R |
| NF at 2.44 GHz | at most 5 dB | 3.33 dB | ss_hot | extracted + R |
| NF minus NFmin (stretch) | at most 0.3 dB | 0.22 dB | tt | extracted + R |
| least mu, 0.1 to 20 GHz | at least 1 | 1.0071 | ff | extracted + R |
| S12 at 2.44 GHz, bypass open (isolation) | at most -40 dB | -56.70 dB | sf_cold | extracted + R |
| wake-up, worst of three PD sequences | at most 1 us | 0.40 us | ss | extracted |
| wake-up over 10 mismatch samples | at most 1 us | 0.83 us | ss sample 7 | extracted |
| power-down current | at most 5 uA | 0.42 uA | ff | extracted |
| supply current | at most 13 mA | 6.82 mA | tt | extracted |
| transient gain of a -30 dBm tone | at least 10 dB | 18.42 dB | tt | extracted + R |
| transient gain of a -30 dBm tone | at least 10 dB | 14.89 dB | ss | extracted + R |
| start-up after a slow supply ramp | 0.98 to 1.02 | 1.000 | every corner | extracted |
| trim loop phase margin | at least 45 deg | 52.6 deg | ss | extracted |
| trim loop phase margin, bypass closed | at least 45 deg | 53.2 deg | ss | extracted |
| trim loop phase margin on the bias alone (bias config) | at least 45 deg | 52.7 deg | ss | bias extracted |
| reference current on the reference alone (iref) | 6.75 to 18 uA | 7.92 to 16.32 uA | sf_cold, ff | reference extracted |
| sizing script's Re[Zin] against ngspice | at most 20% | 7.2% | tt | schematic |
| model S21 against the transistors, 2.40 to 2.48 GHz | at most 0.5 dB | 0.120 dB | ff | model against extracted + R |
| model IIP3 (stretch) | at least -10 dBm | -24.43 dBm, missed | sf_cold | model |

Low gain (GS high) and the gain step:

| Figure | Limit | Result | Corner | Netlist |
|---|---|---|---|---|
| S21 at 2.44 GHz | -8 to 0 dB | -5.96 dB | ss_hot | extracted + R |
| S11, 2.40 to 2.48 GHz | at most -10 dB | -11.13 dB | sf_cold | extracted + R |
| NF at 2.44 GHz | at most 8 dB | 3.17 dB | ss_hot | extracted + R |
| least mu, 0.1 to 20 GHz | at least 1 | 1.0071 | tt | extracted + R |
| gain drop of a -10 dBm tone against -40 dBm | at most 1 dB | 0.026 dB | ss_hot | extracted + R |
| supply current | at most 1 mA | 0.364 mA | tt | extracted |
| power-down current with GS high | at most 5 uA | 0.45 uA | ff | extracted |
| gain step, worse of GS rising and falling | at most 1 us | 0.64 us | sf_cold | extracted |
| model S21 in low gain against the transistors | at most 0.5 dB | 0.013 dB | ss_hot | model against extracted + R |

S21 at tt is 20.38 dB in high gain and -5.47 dB in low gain. The -30 dBm tone of the function
bench lies about 3 dB above the input 1 dB compression point (-32.7 dBm at tt from `make
linearity`), so its transient gain reads about 2 dB under S21 (see Transient gain against S21 in
doc/). In low gain -10 dBm is taken with under 0.03 dB of compression, and M1's gate-drain voltage
stays within VDD + 0.2 V up to -8.5 dBm at ff, the least over the linearity corners (see Linearity
in doc/). Drawing the reference and the bias and wiring them in the macro cost 0.4 dB of S21 at ss,
0.5 dB of S11 at ff, 0.09 dB of NF, 4.5 deg of the trim loop's margin and 0.07 us of the wake's
mismatch tail, and took the sizing row's error from 6.1% to 7.2% (see The whole macro drawn in
doc/). The model's IIP3 row is shown out of reach by analysis and three recorded attempts (see
Linearity and the model's IIP3 in doc/) and stays in signoff/pending as unmet. The planted fault
startup_dead is no longer caught once the reference is drawn, because the drawn reference starts
from its wiring's coupling to the supply with that slip too; it stays in signoff/pending as a listed
miss (see Start-up sense and leakage in doc/), so signoff/bowvane.toml ends SIGNOFF OPEN. The
crossings outside CI were run again on the whole macro's extraction in both gains, and every row
that their benches judge holds there (doc/crossings.rst). The open items are listed in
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
whole macro, and the second passes the tests (the Python tests, Magic's antenna check on the macro,
then the same sign-off):

    make
    make check

`make check` is the test command, and `.ci/run` calls it. On a clean clone of commit a1e78d5 beside
the shared folder, with an empty HOME, `.ci/run` took 9 min 22 s on 8 cores: 201 tests passed,
Magic's antenna check found no violation on the macro, bowvane_ref, bowvane_bias, bowvane_rf and
bowvane_macro ended SIGNOFF PASS, and bowvane ended SIGNOFF OPEN on its one listed miss, the
startup_dead fault, with every row met and the same figures as the run behind the datasheet.

| Target | Runs |
|---|---|
| `make layout` | draws the three leaves and the macro with Magic into build/layout, and the macro's LEF (`make layout-png` renders doc/bowvane_macro_layout.png and doc/bowvane_rf_layout.png from them) |
| `make antenna` | Magic's antenna check on the macro, which signoff does not run; fails on any violation |
| `make size` | sizing of M1 and M2 at tt and M3 at ss from M1's two-port and drain load in ngspice; prints one quantity a line (Cgs, Cgd, gm, Cout, f0, Ceff, Qf, Rf, Re[Zin], the sizes) |
| `make sp CORNER=ss` | S-parameters, 0.1 to 20 GHz, read through scikit-rf; also vd2, vds5, the voltage across RB, the pair's VDS, pg and the supply current |
| `make nf CORNER=ff` | NF from .noise with a noiseless 50 ohm source whose 290 K noise is added in the noise factor, then NFmin from a source-impedance sweep |
| `make wake` | PD falling to settled bias, worst of three PD sequences |
| `make idd`, `make pd`, `make startup`, `make function` | the other benches |
| `make low CORNER=ss_hot` | the low-gain benches with GS high: sp_low, noise_low, idd_low, pd_low, and gain_step with GS rising and falling |
| `make crossings` | the shortest benches of both gains at the eight crossings of crossings/bowvane_crossings.toml, outside CI |
| `make model CORNER=ss` | builds the Verilog-A model with OpenVAF into build/model, then fits it from block runs at the corner and compares it with the whole circuit in both gains (s21_error_db, s21_low_band_error_db, iip3_dbm, compression_low_error_db) |
| `make linearity` | two tones and compression sweeps on the whole circuit in both gains at tt, ff, sf_cold and ss, and a compression point at 0.9 GHz in high gain, outside CI (about 40 minutes on 8 cores); writes build/linearity/linearity.csv and levels.csv |
| `make datasheet` | writes doc/datasheet.md and its plots from build/signoff/bowvane and build/linearity/linearity.csv |
| `make test` | the Python tests alone |

Every bench target runs one bench through `signoff sim` on signoff/bowvane.toml at the corner given
by `CORNER` (default tt), with the whole macro extracted. The trim loop's benches are `signoff sim
signoff/bowvane.toml loop loop_bypass --corner tt`.

## Tools

| Tool | Use |
|---|---|
| ngspice 45 | every simulation, one thread a run |
| Magic 8.3 | draws the leaves and the macro from the kit's device generators and writes the LEF; signoff runs its DRC and extraction; `make antenna` runs its antenna check |
| netgen | LVS, run by signoff |
| KLayout | the kit's DRC deck, run by signoff; the layout picture |
| OpenVAF | compiles the Verilog-A model to an OSDI device for ngspice |
| xschem, Yosys | read the macro's symbol and black box in the views' tests |
| Python 3.11 with numpy, scikit-rf and matplotlib (versions in requirements.txt) | measurements, sizing script, resistance calculation, the model's fit, the datasheet and its plots, tests (pytest) |
| signoff | the project's sign-off; `make` and `make check` run it |
| SKY130 (sky130A under PDK_ROOT) | device models, device generators, DRC rules and the standard-cell inverter that drives PD in the benches |

signoff judges every row of the specification at every corner on the whole macro's extraction
(signoff/bowvane.toml). Each drawn cell has a configuration of its own, with DRC in the kit's KLayout
deck and Magic's full rules, LVS, extraction and one row on that cell alone: bowvane_ref.toml (the
reference's output current, iref), bowvane_bias.toml (the trim loop's phase margin), bowvane_rf.toml
(s21_core) and bowvane_macro.toml (the LEF check and s21_macro, S21 of the macro's extraction as it
is). `make signoff` runs all five. The last line of each run is its verdict, and only SIGNOFF PASS is
signed off. A row or fault that fails while it stands in signoff/pending gives SIGNOFF OPEN.

## Files

| Path | Contents |
|---|---|
| circuits/bowvane_ref.spice | constant-gm beta-multiplier reference with start-up and power-down switches |
| circuits/bowvane_bias.spice | M1's bias with its trim loop, mirrors for M3 and M5, R2, RB2, offset current, bypass switches, wake one-shot, PD and GS pull-downs |
| circuits/bowvane_rf.spice | M1 to M5, R1, C1, Cc, Co, the PD switches and the gain step's bypass with its drivers, the schematic that the layout matches |
| circuits/bowvane_macro.spice | the drawn macro with the three leaves, the schematic that its layout matches |
| circuits/bowvane.spice | the top subcircuit with the macro and the two coils |
| layout/bowvane_rf.tcl, bowvane_ref.tcl, bowvane_bias.tcl, bowvane_macro.tcl | each drawn cell's Magic script; the macro's script also writes its LEF |
| layout/common.tcl | the drawing procedures that the scripts share, and the centroid check of a matched row's order |
| layout/antenna.tcl, layout/render.py | Magic's antenna check on the macro; the pictures' renderer |
| views/ | the macro's Verilog black box and xschem symbol |
| benches/ | ngspice decks, one for each bench (sp_core.sp for the core's own configuration, iref.sp for the reference's, model_*.sp for the model's block runs and its own runs, twotone*.sp and compression*.sp for linearity, *_low.sp and gain_step.sp for low gain) |
| model/bowvane_core.va | the Verilog-A model of the macro without its coils |
| bowvane/measure.py, bowvane/post.py | measurements from the benches' output |
| bowvane/resistance.py | M1's calculated gate and source resistance, inserted into a copy of the extraction for the RF benches of both gains, the linearity benches and the model |
| bowvane/loop.py | the trim loop's gain and phase margin by voltage and current injection at one break |
| bowvane/sizing.py | the sizing script and the rezin command bench |
| bowvane/model.py | the model bench: block runs, the fit, the model's runs and its comparison with the transistors |
| bowvane/linearity.py | IIP3, third-order products and compression points from the two-tone and compression benches, and the compression_low bench |
| bowvane/datasheet.py | the generator of doc/datasheet.md and its plots |
| signoff/ | the five configurations, the locked limits and the pending list |
| crossings/, linearity/ | the crossing and linearity configurations, outside CI |
| tests/ | Python tests, their inputs in tests/cases and the planted faults in tests/faults, each in layout and schematic alike where it touches a drawn cell (startup_dead in the reference, now a listed miss; load_replica in the bias, caught by s21 and followed by the model; cc_unflipped in the core's layout, caught by lvs; shunt_phase in the bypass, caught by s21_low; antenna_comb on GS in the macro, caught by the antenna check in tests/test_antenna.py) |
| doc/ | the datasheet (generated), the model, linearity, the design review table, the crossings, the layout pictures and notes on design failures met while building |
