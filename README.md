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
        (beta multiplier,  (replicas for M1, M3, M5,   M2 drain --> M4 (follower) --+-- Co -- RFOUT
         level start-up)    R2, RB2, ix, bypass        M3 (PMOS load)               M5 (sink)
                            switches, wake one-shot)
```

The coils Lg (8 nH) and L2 (4 nH) sit outside the core and are simulated as lumped inductors with
Q = 10 at 2.44 GHz and their series loss.

## Results

All figures come from the `signoff run signoff/bowvane.toml` inside `.ci/run` on a clean clone of
commit a40237d, on the schematic (every block on transistors, no layout yet), at the worst of the four
corners unless a corner is named. The corners are tt (1.8 V, 27 C), ss (1.62 V, -40 C, res and cap
high), ss_hot (1.62 V, 85 C, res and cap high) and ff (1.98 V, 85 C, res and cap low).

| Figure | Limit | Result | Corner |
|---|---|---|---|
| S21 at 2.44 GHz | at least 10 dB | 20.99 dB | ss |
| S21 over 20 mismatch samples | at least 10 dB | 18.71 dB | ss, sample 2 |
| S21 over 20 mismatch samples | at least 10 dB | 19.88 dB | ss_hot, sample 2 |
| S11, 2.40 to 2.48 GHz | at most -7 dB | -10.94 dB | ff |
| NF at 2.44 GHz | at most 5 dB | 3.21 dB | ss_hot |
| NF minus NFmin (stretch) | at most 0.3 dB | 0.24 dB | tt |
| least mu, 0.1 to 20 GHz | at least 1 | 1.0071 | ff |
| wake-up, worst of three PD sequences | at most 1 us | 0.34 us | ss_hot |
| wake-up over 10 mismatch samples | at most 1 us | 0.34 us | ss, sample 1 |
| power-down current | at most 5 uA | 0.29 uA | ff |
| supply current | at most 13 mA | 6.50 mA | tt |
| transient gain of a -30 dBm tone | at least 10 dB | 19.57 dB | tt |
| transient gain of a -30 dBm tone | at least 10 dB | 18.30 dB | ss |
| start-up after a slow supply ramp | 0.98 to 1.02 | 1.000 | every corner |
| sizing script's Re[Zin] against ngspice | at most 20% | 0.38% | tt |
| model S21 against transistors | at most 0.5 dB | not built | |
| model IIP3 (stretch) | at least -10 dBm | not built | |

S21 at tt is 22.03 dB. The transient gain at -30 dBm is 2.5 dB below it, because the output swing
of the 2 mA follower into 50 ohm is about 100 mV and the tone's output nears it. At -50 dBm the two
benches agree within 0.22 dB (see Transient gain against S21 in doc/). The whole CI run took 32 s on
8 cores. The open items are listed in signoff/pending, which CI prints.

## Set-up and use

Two commands do all the set-up on a fresh machine of this kind. The first runs the sign-off of the
whole macro, and the second passes the tests (the measurement tests, then the same sign-off):

    make
    make check

`make check` is the test command, and `.ci/run` calls it.

| Target | Runs |
|---|---|
| `make size CORNER=tt` | sizing of M1, M2 and M3 from the kit's device data; prints Qf, Ceff, Re[Zin], the least Re[Z] at RFIN and the least mu of the nodal model |
| `make sp CORNER=ss` | S-parameters, 0.1 to 20 GHz, read through scikit-rf; also vd2 and vds5 |
| `make nf CORNER=ff` | NF from .noise with a 50 ohm source at 290 K, then NFmin from a source-impedance sweep |
| `make wake` | PD falling to settled bias, worst of three PD sequences |
| `make idd`, `make pd`, `make startup`, `make function` | the other benches |
| `make model`, `make datasheet` | not built yet, listed in signoff/pending |
| `make test` | the Python tests alone |

Every bench target runs one bench through `signoff sim` at the corner given by `CORNER` (default tt).

## Tools

| Tool | Use |
|---|---|
| ngspice 45 | every simulation, one thread a run |
| Python 3.11 with numpy and scikit-rf (versions in requirements.txt) | measurements, sizing script, tests (pytest) |
| signoff | the project's sign-off; `make` and `make check` run it |
| SKY130 (sky130A under PDK_ROOT) | device models and the standard-cell inverter that drives PD in the benches |

signoff judges every row of the specification at every corner. Its last line is the verdict, and only
SIGNOFF PASS is signed off. While rows stand in signoff/pending the verdict is SIGNOFF OPEN.

## Files

| Path | Contents |
|---|---|
| circuits/bowvane_ref.spice | constant-gm beta-multiplier reference with start-up and power-down switches |
| circuits/bowvane_bias.spice | replicas, R2, RB2, offset current, bypass switches, wake one-shot, PD pull-downs |
| circuits/bowvane_rf.spice | M1 to M5, R1, C1, Cc, Co and estimated wire loads |
| circuits/bowvane.spice | the top subcircuit with the three leaves and the two coils |
| benches/ | ngspice decks, one for each bench |
| bowvane/measure.py, bowvane/post.py | measurements from the benches' output |
| bowvane/sizing.py | the sizing script and the rezin command bench |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | Python tests, their inputs in tests/cases and the planted faults in tests/faults |
| doc/ | the design review table and notes on design failures met while building |
