# sage-ladder

sage-ladder is a distributed-amplifier hard macro on IHP SG13G2. It gives at least 9 dB of gain from
0.5 to 12 GHz between 50 ohm ports, and serves as the post-TIA gain stage of a burst-mode optical
receiver. Four cascode npn13G2 gain cells couple a base line and a collector line, both artificial
lines of constant-k T-sections (50 ohm, 25 GHz cutoff). The base line ends in an m-derived half
section (m = 0.6) before its rppd termination. The macro is powered down between bursts by a pMOS
header, and wakes from a pd pin within the 100 ns the receiver allows.

```
rfin -Cdc--Lb/2-+--Lb--+--Lb--+--Lb--+-(1+m)Lb/2-+-Rb- vb1f (120 pF)
                |      |      |      |           +- m*Cb/2 + (1-m^2)Lb/(2m) - vss
               g1     g2     g3     g4    gain_cell x4, cascode bases on vb2
                |      |      |      |
vccs -Rc--Lc/2--+--Lc--+--Lc--+--Lc--+-Lc/2-Cdc- rfout
vcc --[pd_switch: header, clamps, iref pass and dummy]-- vccs --[bias_mirror]-- vb1, vb2
```

## Results

Every figure below is from the run `signoff run signoff/sage_ladder.toml` inside `.ci/run` on a clean
clone of commit 46bd61a with an empty HOME (2026-12-23). All three leaf cells are extracted from the
drawing (capacitance only) and sit under the lumped lines and the top level, which stays a schematic,
with coils as lumped models of Q 10 at 10 GHz. Worst is the worst of the typical, slow_cold and fast_hot
corners that the row is judged at. The compression point, which the specification asks of the
schematic, is also taken on the extracted cells.

| Row | Limit | Typical | Worst | Status |
|---|---|---|---|---|
| S21, least from 0.5 to 12 GHz | at least 9 dB | 11.76 dB | 11.18 dB (slow_cold) | met |
| S21 flatness | at most 3 dB (plus or minus 1.5 dB) | 1.13 dB | 2.26 dB (slow_cold) | met |
| S11 | at most -8 dB | -11.2 dB | -11.0 dB (slow_cold) | met |
| S22 | at most -8 dB | -12.8 dB | -12.1 dB (slow_cold) | met |
| Noise figure, 2 to 12 GHz | at most 5.5 dB | 4.50 dB | 5.05 dB (fast_hot) | met |
| Stability factor mu, 10 MHz to 60 GHz | above 1 | 1.0085 | 1.0069 (slow_cold) | met |
| Active power | at most 60 mW | 45.8 mW | 51.3 mW (mismatch sample) | met |
| Power-down current at 2.625 V, 85 C, fast | at most 10 uA | | 0.23 uA | met |
| Wake-up to within 1 dB of the 2 GHz tone | at most 100 ns | 41.5 ns | 50.5 ns (slow_cold) | met |
| Collector-emitter voltage of any npn13G2 at 2.625 V | at most 1.5 V | 1.66 V | 1.73 V (slow_cold) | missed, open |
| Settled 2 GHz tone gain after wake-up | at least 9 dB | 12.52 dB | 12.17 dB (fast_hot) | met |
| Phase margin of the bias loop | at least 45 deg | 89.8 deg | 88.8 deg (slow_cold) | met |
| Model against transistors, S21 at 6 GHz | at most 1 dB | 0.10 dB | 0.10 dB (typical) | met |
| S21 least, 16 mismatch samples | at least 9 dB | | 11.52 dB | met |
| S21 flatness, 16 mismatch samples | at most 3 dB | | 1.17 dB | met |
| Active power, 16 mismatch samples | at most 60 mW | | 51.3 mW | met |
| Input 1 dB compression at 6 GHz (stretch) | at least -14 dBm | -7.36 dBm | | met |
| Group delay variation, 1 to 12 GHz (stretch) | at most 20 ps | 15.4 ps | | met |

The project adds rows of its own to the same configuration.

| Row | Limit | Typical | Worst | Status |
|---|---|---|---|---|
| npn13G2 collector-emitter voltage with the reference current lost while active, 2.625 V | at most 1.5 V | 1.60 V | 1.65 V (slow_cold) | missed, open |
| Reverse base-emitter voltage through power-down entry and wake-up, 2.625 V | at most 1.0 V | 0.07 V | 0.07 V | met |
| Supply current with pd floating, fast_hot | at most 10 uA | | 0.62 uA | met |
| Least Vce of the cell devices before swing | at least 0.55 V | 0.74 V | 0.64 V (slow_cold) | met |
| Greatest forward Vbc of the cell devices | at most 0.45 V | 0.14 V | 0.30 V (slow_cold) | met |
| Greatest forward Vbc of the cell devices through wake-up | at most 0.45 V | 0.29 V | 0.45 V (slow_cold) | met |

The planted faults `header_gate_phase`, `pd_pullup_removed` and `collector_padding_width` are caught
in the same run, and `gain_cell_ballast_length` in `signoff run signoff/core.toml`. Both missed rows
come from one cause. With little current in a cell, its collector sits at vccs, and
a CB device then sees vccs less vb2 plus a small Vbe, about 1.5 V at 2.625 V. That happens when the
header turns on before the cells' current is up and when the reference current is lost. Each row has three
simulated attempts in Design failures.

The margins aimed for before drawing (S21 at least 9.5 dB, flatness at most 2.5 dB, noise figure at
most 5.2 dB) hold at every corner. The fourth, every npn13G2 at most 1.45 V in every transient, is not
met, for the reason above.

![S-parameters at the three corners](doc/datasheet_sparam.png)

The plot is made by `make datasheet` (doc/datasheet.py) from the whole sign-off run, extracted cells.
The datasheet (doc/datasheet.md) gives every row with its least, typical and greatest figure.

### Crossings

`make crossings` runs sparam, noise, wake and stress at fast_hot with 2.375 V and at slow_cold with
2.625 V, outside CI. The figures below are from that run on 2026-12-23, with the circuits and drawing
of commit e254471, extracted cells.

| Figure | fast_hot, 2.375 V | slow_cold, 2.625 V |
|---|---|---|
| S21 least / flatness | 12.19 dB / 0.34 dB | 11.19 dB / 2.24 dB |
| S11 / S22 greatest | -11.1 dB / -13.5 dB | -11.0 dB / -12.1 dB |
| mu least | 1.008 | 1.0069 |
| Group delay variation | 7.2 ps | 24.2 ps |
| Noise figure, greatest | 5.05 dB | 3.84 dB |
| Wake-up | 34.5 ns | 50.5 ns |
| Forward Vbc through wake-up | 0.25 V | 0.33 V |
| Least Vce of a cell device | 0.71 V | 0.77 V |
| Greatest npn13G2 Vce in stress | 1.39 V | 1.73 V (over 1.5 V) |

Every row holds at both crossings except the collector-emitter limit at slow_cold and 2.625 V, which is
the open row above. The group delay variation is judged at typical only, and is 24.2 ps at the slow
crossing.

### Cascode base inductance

A capacitance-only extraction sees no wiring inductance. The what-if case
tests/cases/cascode_base_inductance.patch puts 0.5 nH in series with each cell's cascode base. Applied to
a copy of commit e254471, `sparam` on the extracted cells gives mu of 1.0025 (typical), 1.0022
(slow_cold) and 1.0080 (fast_hot), and S21 moves by 0.02 dB or less.

## Use

```
make
make test
```

`make` builds a Python environment from requirements.txt in build/venv, prints the line sizing, draws
the three leaf cells into build/gds/ and runs every amplifier bench at the typical corner on them,
the model bench included, printing their figures. A row missed at typical is reported and the run
goes on, and a bench that gives no figure stops it. On a clean clone of commit 1e282c6 with an empty HOME, `make` took 21
min 50 s on 2026-12-23 (one core, the stress and compression benches the longest). `make test` runs the Python tests and then
`signoff run` on every configuration in signoff/. `.ci/run` installs what these need (make, rsync and
Python's venv module where they are missing) and calls `make test`.

These targets run outside CI:

| Target | What it does |
|---|---|
| `make crossings` | sparam, noise, wake and stress at fast_hot with 2.375 V and at slow_cold with 2.625 V |
| `make sweep-frequency` | the line model's S21 and noise figure from 0.1 to 30 GHz at the three corners, into doc/sweep_frequency.csv and .png |
| `make sweep-bias` | the model's S21 and noise figure at 6 GHz with the cell current from half to twice its design value, into doc/sweep_bias.csv and .png |
| `make datasheet` | the datasheet (doc/datasheet.md) from its template, with its tables and curves, from the last whole sign-off run, and Touchstone files of the extracted core under build/touchstone/ |
| `make layout-png` | the layout pictures |

The project needs these tools on the machine: `signoff`, the sign-off command, which judges every row
of the specification over the corners and mismatch, ngspice 45, a Python with KLayout's module
(`$PYTHON_EXE`), and the IHP SG13G2 kit under `$PDK_ROOT`. The last line of a signoff run is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is listed in signoff/pending, which CI prints at the end.

The whole CI run (`.ci/run` on a clean clone with an empty HOME, 2026-12-23) took 14 min 16 s on 8
cores for commit 46bd61a, whose run gives the results table, and 16 min 59 s for commit 1766756.

The noise bench also prints the share of the output noise that comes from the rppd base termination
(27 to 34 percent at 2 GHz over the corners, extracted cells, in the run of the results table), which shows that the poly resistors are noisy in
`.noise`.

## Pins

| Pin | Kind | Level |
|---|---|---|
| rfin | RF input, AC coupled | 50 ohm, -20 dBm nominal, -14 dBm largest |
| rfout | RF output, AC coupled | 50 ohm |
| iref | reference current into the pin | 200 uA from its own supply, at most 20 pF on the pin with pad and lead |
| vcc | supply | 2.375 to 2.625 V |
| pd | power-down input, 2.5 V CMOS | high or floating is off |
| vss | ground and substrate | 0 V |

## Blocks

| Block | File | Contents | Drawn |
|---|---|---|---|
| gain_cell | circuits/gain_cell.spice | 20 CE npn13G2 at 0.2 mA, each with a 270 ohm rppd ballast, 4 CB npn13G2, cascode base decoupling behind 25 ohm, output snubber | yes, 4,757 um2 |
| bias_mirror | circuits/bias_mirror.spice | reference device and ballast drawn as a CE device of a cell, sg13_hv cascode on vb2, 12.4 kohm base feed, sg13_hv nMOS follower with a 1 mA bleed, vb2 from one Vbe over rppd | yes, 4,525 um2 |
| pd_switch | circuits/pd_switch.spice | pd buffer with pull-up, reference sense at 1.25 V with a delayed enable, pMOS header with a one-finger replica and a ramped gate, full turn-on once vb1 is up, vccs pull-down, base clamps, reference pass gate and dummy load | yes, 18,053 um2 |
| coil | circuits/coil.spice | L with series R for Q 10 at 10 GHz | no, model |
| sage_ladder | circuits/sage_ladder.spice | both lines, m-derived half section, terminations, padding and DC blocks (split into MIMs of at most 5,625 um2, bottom plates modelled), vb1 bypass behind 100 ohm, decoupling | no, top |

The three leaf cells are drawn by `layout/core.py` (`make layout`, into build/gds/), from the kit's
fixed npn13G2 and its PCells, and are clean in DRC and LVS (`signoff run signoff/core.toml`). Their
areas are from that run in the CI run of commit 46bd61a. Every row of `signoff/sage_ladder.toml` simulates the extracted cells,
capacitance only, under the lumped lines and the undrawn top level. `make layout-png` draws the
pictures below.

![gain_cell](doc/gain_cell_layout.png)
![bias_mirror](doc/bias_mirror_layout.png)
![pd_switch](doc/pd_switch_layout.png)

The line values come from `python3 model/sizing.py` (0.637 nH and 255 fF a section). The taps are
padded with MIM to 255 fF with the drawn cell's 116 fF input and 45 fF output capacitance. The first
base tap and the last collector tap are padded 116 fF lighter, to take up the DC blocks' bottom plates.

In power-down the reference current is diverted into a dummy load that holds the pin near its active
level, so a wake-up does not wait for the pin capacitance to charge. The header is enabled only while
pd is low and the pin is above about 1.25 V, and the enable rises about 60 ns after the pin does. The
header ramps vccs, so that vb1 and vb2 rise with it, and is closed fully once vb1 is within about 60 mV
of its level. The 10-90% ramp in the `pd_switch` bench is 48 to 65 ns on the schematic (`signoff sim
signoff/core.toml pd_switch --schematic` at the three corners, circuits of commit f04cb85) and 20 to 24
ns on the extracted cell (`signoff run signoff/core.toml` in the CI run of commit f04cb85). The
extracted header's kick overshoots further, so in the macro vccs is up in about 15 ns (`stress` at
typical and 2.625 V, in the whole run above), which is where the open collector-emitter row comes
from. The dummy load stays on the pin
until vb1 is up, so the pin does not charge past its level while the reference device is off.

## Operating point

Collector and cascode-node voltages of the four cells, from the operating point of the `sparam` bench in
the run above (extracted cells).

| Node (V) | typical 2.5 V | slow_cold 2.375 V | fast_hot 2.625 V |
|---|---|---|---|
| collector, cell 1 to cell 4 | 1.64 to 1.54 | 1.44 to 1.35 | 1.84 to 1.74 |
| cascode node | 0.80 | 0.70 | 0.91 |
| least Vce of a cell device | 0.74 | 0.64 | 0.83 |
| greatest forward Vbc of a cell device | 0.14 | 0.30 | none |

The cascode node moves by 0.2 V over the corners, because vb2 is one Vbe over a resistor fed from vccs.

## Line model

model/line.py is a lossy-line model of the amplifier. It solves the node voltages of both lines with
each cell as a two-port, and takes gm, the capacitances and the losses of a cell from a simulation of
the extracted gain cell, biased as in the macro, at the same corner. The `model` bench
(model/bench.py) simulates that cell and the designed passives, feeds the model, simulates the whole
transistor amplifier at 6 GHz, and prints the difference, which the row `model_agreement` holds to
1 dB. The planted fault `collector_padding_width`, a collector padding MIM ten times too wide, is
caught by that row. The datasheet gives the model's figures beside the transistors' at each corner.
In the datasheet's curves (the run of commit 34b0b45, model against the extracted transistors) the
model's S21 stays within about 1 dB of the transistors' from 0.5 to 20 GHz. Below 0.5 GHz it falls
short by up to 2 dB at fast_hot, and its noise figure at 6 GHz is 0.4 dB under the `noise` bench's at
every corner. The model takes its cell parameters at 6 GHz alone, and the causes of both gaps have
not been looked into.

## Open items

signoff/pending lists what is not met, each with its reason: the two collector-emitter rows
(`vce_max`, `vce_iref_lost`), both missed after three simulated attempts each, as Design failures
describes. The design review and its findings on the first cut are kept in Design review.
