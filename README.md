# sage-ladder

sage-ladder is a distributed-amplifier hard macro on IHP SG13G2. It gives at least 9 dB of gain from
0.5 to 12 GHz between 50 ohm ports, and serves as the post-TIA gain stage of a burst-mode optical
receiver. Four cascode npn13G2 gain cells couple a base line and a collector line, both artificial
lines of constant-k T-sections (50 ohm, 25 GHz cutoff). The base line ends in an m-derived half
section (m = 0.6) before its rppd termination. The macro is powered down between bursts by a pMOS
header, and wakes from a pd pin within the 100 ns the receiver allows.

```
rfin -Cdc--Lb/2-+--Lb--+--Lb--+--Lb--+-(1+m)Lb/2-+-Rb- vb1f (30 pF)
                |      |      |      |           +- m*Cb/2 + (1-m^2)Lb/(2m) - vss
               g1     g2     g3     g4    gain_cell x4, cascode bases on vb2
                |      |      |      |
vccs -Rc--Lc/2--+--Lc--+--Lc--+--Lc--+-Lc/2-+-Cdc- rfout
      d0 -800 ohm- vb2 (8 pF to vccs)        +- 150 ohm, 25 fF - vss
vcc --[pd_switch: header with RC gate, bias release, clamps, iref pass, dummy]-- vccs --[bias_mirror]-- vb1, vb2
```

## Results

Every figure below is from the run `signoff run signoff/sage_ladder.toml` inside `.ci/run` on a clean
clone of commit f372259 with an empty HOME (2026-12-24), which ended SIGNOFF PASS. Every cell of the
macro is extracted from its drawing and sits under the lumped coils, modelled with a Q of 10 at
10 GHz and their oxide capacitance, with the top level's estimated wire loads. The pd_switch cell is
extracted with its capacitance and wire resistance, every other cell with its capacitance. Worst is
the worst of the typical, slow_cold and fast_hot corners that the row is judged at. S21 is lowest at
the slow process and 85 C, a crossing that these corners leave out (Design review, R25). The
compression point, which the specification asks of the schematic, is also taken on the extracted
cells.

| Row | Limit | Typical | Worst | Status |
|---|---|---|---|---|
| S21, least from 0.5 to 12 GHz | at least 9 dB | 11.65 dB | 11.14 dB (slow_cold) | met |
| S21 flatness | at most 3 dB (plus or minus 1.5 dB) | 0.92 dB | 1.99 dB (slow_cold) | met |
| S11 | at most -8 dB | -11.35 dB | -11.20 dB (slow_cold) | met |
| S22 | at most -8 dB | -12.82 dB | -12.74 dB (slow_cold) | met |
| Noise figure, 2 to 12 GHz | at most 5.5 dB | 4.40 dB | 4.97 dB (fast_hot) | met |
| Stability factor mu, 10 MHz to 60 GHz | above 1 | 1.0103 | 1.0078 (fast_hot) | met |
| Active power | at most 60 mW | 47.3 mW | 50.2 mW (mismatch sample) | met |
| Power-down current at 2.625 V, 85 C, fast | at most 10 uA | | 0.26 uA | met |
| Wake-up to within 1 dB of the 2 GHz tone | at most 100 ns | 66.5 ns | 79 ns (slow_cold) | met |
| Collector-emitter voltage of any npn13G2 at 2.625 V | at most 1.5 V | 1.36 V | 1.41 V (slow_cold) | met |
| Settled 2 GHz tone gain after wake-up | at least 9 dB | 12.21 dB | 11.86 dB (fast_hot) | met |
| Phase margin of the bias loop | at least 45 deg | 93.8 deg | 93.6 deg (slow_cold) | met |
| Model against transistors, S21 at 6 GHz | at most 1 dB | 0.15 dB | 0.15 dB (typical) | met |
| S21 least, 16 mismatch samples | at least 9 dB | | 11.38 dB | met |
| S21 flatness, 16 mismatch samples | at most 3 dB | | 0.95 dB | met |
| Active power, 16 mismatch samples | at most 60 mW | | 50.2 mW | met |
| Input 1 dB compression at 6 GHz (stretch) | at least -14 dBm | -7.42 dBm | | met |
| Group delay variation, 1 to 12 GHz (stretch) | at most 20 ps | 15.1 ps | | met |

Every band figure has 0.5, 2 and 12 GHz (and 1 GHz for the group delay) on its grid. The
small-signal figures are taken with 0.5 ohm and 0.5 nH of supply grid. A stiffer supply raises the
group delay at 1 GHz, and so its variation. The project adds rows of its own to the same
configuration.

| Row | Limit | Typical | Worst | Status |
|---|---|---|---|---|
| Model against transistors, S21 from 0.5 to 12 GHz | at most 0.5 dB | 0.15 dB | 0.16 dB (slow_cold) | met |
| Model against transistors, noise figure at 6 GHz | at most 0.2 dB | 0.02 dB | 0.02 dB (fast_hot) | met |
| npn13G2 collector-emitter voltage with the reference current lost while active, until settled, 2.625 V | at most 1.5 V | 1.35 V | 1.40 V (slow_cold) | met |
| npn13G2 collector-emitter voltage through a 20 ns pd pulse and 100 ns pd edges, 2.625 V | at most 1.5 V | 1.36 V | 1.41 V (slow_cold) | met |
| Reverse base-emitter voltage through power-down entry and wake-up, 2.625 V | at most 1.0 V | 0.07 V | 0.07 V | met |
| Greatest forward Vbc of the cell devices through power-down entry | at most 0.45 V | 0.31 V | 0.42 V (slow_cold) | met |
| Least voltage on a cell device's terminal in power-down | at least -0.1 V | -0.03 V | -0.03 V | met |
| Supply current with pd floating, fast_hot | at most 10 uA | | 0.47 uA | met |
| Least Vce of the cell devices before swing | at least 0.55 V | 0.72 V | 0.59 V (slow_cold) | met |
| Greatest forward Vbc of the cell devices | at most 0.45 V | 0.16 V | 0.28 V (slow_cold) | met |
| Greatest forward Vbc of the cell devices through wake-up | at most 0.45 V | 0.30 V | 0.42 V (slow_cold) | met |
| Output baseline within 10 percent of the tone's amplitude after wake-up | at most 100 ns | 70 ns | 86 ns (slow_cold) | met |
| Forward bias of any MOS junction through a 1 us vcc ramp, 2.625 V | at most 0.3 V | 0.015 V | 0.017 V (slow_cold) | met |
| Forward Vbc of the cell devices through the same ramp | at most 0.45 V | 0.25 V | 0.29 V (fast_hot) | met |
| npn13G2 collector-emitter voltage through the same ramp | at most 1.5 V | 1.14 V | 1.26 V (slow_cold) | met |

Each cell holds one row in `signoff run signoff/core.toml` of the same CI run, on its own block bench
and extracted, which also ended SIGNOFF PASS. pd_switch holds two more.

| Cell | Row | Limit | Least | Greatest |
|---|---|---|---|---|
| gain_cell | transconductance at 1 GHz | at least 38 mS | 44.9 mS | 45.0 mS |
| bias_mirror | cells' current from 200 uA | 14.4 to 17.6 mA | 16.26 mA | 16.32 mA |
| pd_switch | drop across the header at full current | at most 60 mV | 50.1 mV | 51.6 mV |
| pd_switch | vccs through a 20 ns vcc power-up with no reference current | at most 0.1 V | 0.011 V | 0.012 V |
| pd_switch | vccs through a 20 ns vcc power-up with pd open | at most 0.1 V | 0.011 V | 0.012 V |
| base_termination | resistance at 1 GHz | 45 to 55 ohm | 45.7 ohm | 54.2 ohm |
| collector_termination | resistance at 1 GHz, beside the vb2 feed | 42.3 to 51.7 ohm | 43.0 ohm | 51.2 ohm |
| base_padding | capacitance at 6 GHz | 63.8 to 81.2 fF | 65.6 fF | 79.5 fF |
| collector_padding | capacitance at 6 GHz | 157.3 to 200.1 fF | 161.2 fF | 196.1 fF |
| end_padding | capacitance at 6 GHz | 12.5 to 15.9 fF | 12.9 fF | 15.5 fF |
| output_loss | conductance at 60 GHz | at least 3 mS | 4.54 mS | 4.69 mS |
| supply_decoupling | vccs capacitance at 0.5 GHz | at least 85 pF | 89.5 pF | 109.3 pF |
| dc_block | loss between 50 ohm ports at 0.5 GHz | at most 0.2 dB | 0.106 dB | 0.153 dB |

The planted faults `header_gate_phase`, `pd_pullup_removed`, `collector_padding_width` and
`cell_tap_swap` are caught in the same run, and `gain_cell_ballast_length` in `signoff run
signoff/core.toml`. `cell_tap_swap` nets the third cell's collector on the second tap, a slip that
only the line model sees: it fails `model_band_agreement` (0.82 to 1.05 dB over the corners, in a
`signoff sim` of the fault by hand) while the amplifier's own rows still hold. signoff/pending lists
no row.

The least mu over the sweep is at its first point, 10 MHz, where the output DC block is a nearly
lossless series capacitor. In the same run, above 1 GHz mu is at least 1.084 (typical), 1.083
(slow_cold) and 1.084 (fast_hot), each at the top of the sweep.

The `compression` bench is now one transient whose input power steps from -30 to -4 dBm, 1.5 ns a
step. On the circuits of commit 0931324 it gave -7.29 dBm against -7.30 dBm from the twelve separate
runs it replaced, in 2 min 13 s against 11 min 47 s at typical (`signoff sim` by hand). The -7.42 dBm
above includes the wire loads and the trimmed padding.

The reference current lost while active leaves the macro safe until the pin sense trips, which the
`stress_iref_lost` bench of the same run gives as `settled_ns`: 939 ns (typical), 2.12 us (slow_cold)
and 430 ns (fast_hot).

The margins aimed for before drawing (S21 at least 9.5 dB, flatness at most 2.5 dB, noise figure at
most 5.2 dB) hold at every corner. Of the targets set after the drawn core, these are missed: every
npn13G2 at most 1.4 V with the cells off at 2.625 V (1.41 V at slow_cold), wake-up within 35 ns
(66.5 and 79 ns at typical and slow_cold, later than before because the bias now waits for vccs),
pd_switch in half its former 18,053 um2 (now 21,402 um2 with the bias release and the pin's own
well), at most 49 mW of active power in every mismatch sample (50.2 mW), and mu of 1.05 at the
10 MHz end of the sweep.

### Ratings

`make ratings` runs sparam, power, wake and stress at the three corners with the reference current
from 160 to 240 uA. In its run on commit 3288a57 (2026-12-24, the 200 uA point on commit f372259 with
the same circuits), every row of those benches holds from 160 to 200 uA at those corners, which the
datasheet rates. At the slow process and 85 C, which they leave out, 160 uA with a 100 ns pd edge
fails the wake-up row (Design review, R25).
At 220 uA the cell devices are forward-biased by 0.50 V through wake-up at slow_cold, and at 240 uA
the least Vce at the operating point is 0.52 V (Design review, R24). doc/ratings.md gives every row at
every current.

### Power-up cases

`make power-up-cases` runs the `power_up` bench at the three corners and 2.625 V with a 10 us vcc
ramp, with no reference current, and with pd driven to 2.625 V before vcc rises. Its run on commit
3288a57 (2026-12-24, extracted cells) gave these worst figures.

| Case | MOS junction forward bias | Cell forward Vbc | npn13G2 Vce |
|---|---|---|---|
| 10 us ramp | 0.033 V | 0.42 V (fast_hot) | 1.23 V |
| no reference current | 0.035 V | 0.000 V | 0.04 V |
| pd driven high | 2.61 V (pd pull-up, every corner) | 0.000 V | 0.88 V |

The pd-high case misses the 0.3 V junction rule (Design review, R22), so pd must not be driven above
vcc while vcc is down.

![S-parameters at the three corners](doc/datasheet_sparam.png)

The plot is made by `make datasheet` (doc/datasheet.py) from the whole sign-off run, extracted cells.
The datasheet (doc/datasheet.md) gives every row with its least, typical and greatest figure.

### Crossings

`make crossings` runs sparam, noise, wake, entry, power_up, stress, stress_sequence and
stress_iref_lost at fast_hot with 2.375 V and at slow_cold with 2.625 V, outside CI. The figures below
are from that run on 2026-12-24, on commit 3288a57, extracted cells.

| Figure | fast_hot, 2.375 V | slow_cold, 2.625 V |
|---|---|---|
| S21 least / flatness | 11.90 dB / 0.45 dB | 11.16 dB / 1.97 dB |
| S11 / S22 greatest | -11.2 dB / -13.4 dB | -11.2 dB / -12.7 dB |
| mu least | 1.0079 | 1.0132 |
| Group delay variation | 8.8 ps | 23.0 ps |
| Noise figure, greatest | 4.97 dB | 3.70 dB |
| Wake-up / baseline settled | 57 ns / 60.5 ns | 78 ns / 81.5 ns |
| Forward Vbc through wake-up / entry / power-up | 0.28 / 0.28 / 0.30 V | 0.33 / 0.34 / 0.23 V |
| Least Vce of a cell device | 0.68 V | 0.75 V |
| Greatest npn13G2 Vce in stress / stress_sequence / stress_iref_lost / power_up | 1.22 / 1.22 / 1.22 / 1.01 V | 1.41 / 1.41 / 1.40 / 1.26 V |
| Greatest MOS junction forward bias through power-up | 0.016 V | 0.017 V |

Every row holds at both crossings. The group delay variation is judged at typical only, and is
23.0 ps at the slow crossing.
At the -14 dBm tone of `stress_sequence` the cell devices' forward Vbc reaches 0.43 and 0.49 V,
which no row judges (Design review, R23).

### What-if inductances

A capacitance-only extraction sees no wiring inductance, so two cases are kept as patches in
tests/cases/ and run by hand on a copy. tests/cases/cascode_base_inductance.patch puts the parameter
lcas in series with each cell's cascode base, and tests/cases/cell_ground_inductance.patch puts 50 pH
in series with each cell's ground at the top level. The figures below are from `sparam` at typical
on the extracted cells of the wire-load commit ddb7dbc (before the bias release in pd_switch, which
the small-signal path does not see). The other corners were not run.

| Case | S21 least | Flatness | mu least, whole sweep | mu least above 1 GHz |
|---|---|---|---|---|
| none | 11.65 dB | 0.92 dB | 1.0103 at 10 MHz | 1.084 at 60 GHz |
| 0.5 nH in each cascode base | 11.79 dB | 0.78 dB | 1.0103 at 10 MHz | 1.036 at 24.5 GHz |
| 1 nH in each cascode base | 11.80 dB | 0.77 dB | 1.0103 at 10 MHz | 1.043 at 24.5 GHz |
| 50 pH in each cell's ground | 11.02 dB | 1.55 dB | 1.0103 at 10 MHz | 1.062 at 25.7 GHz |

The padding trimmed for the wire loads halved the margin of mu above 1 GHz with a cascode-base
inductance (1.075 and 1.093 before, at typical). A cell ground of 50 pH costs 0.6 dB of S21 and of
flatness, so each cell's emitter ground must be drawn short and wide when the macro is placed.

## Use

```
make
make test
```

`make` builds a Python environment from requirements.txt in build/venv, prints the line sizing, draws
the leaf cells into build/gds/ and runs every amplifier bench at the typical corner on them in
one `signoff sim` with a job a core, the model bench included, printing their figures. A row missed
at typical is reported and the run goes on, and a bench that gives no figure stops it. On a clean clone
of commit f372259 with an empty HOME, `make` took 4 min 18 s on 8 cores (19.8 core-minutes) on
2026-12-24, every row met at typical, inside the 6 minutes aimed for.
`make test` runs the Python tests and then `signoff run` on every configuration in
signoff/. `.ci/run` installs what these need (make, rsync and Python's venv module where they are
missing) and calls `make test`.

These targets run outside CI:

| Target | What it does |
|---|---|
| `make crossings` | the stress, wake, power-up and small-signal benches at fast_hot with 2.375 V and at slow_cold with 2.625 V |
| `make ratings` | sparam, power, wake and stress at the three corners with the reference current at 160 to 240 uA in 20 uA steps, into doc/ratings.md |
| `make power-up-cases` | the power_up bench at the three corners with a 10 us vcc ramp, with no reference current and with pd driven high before vcc |
| `make sweep-frequency` | the line model's S21 and noise figure from 0.1 to 30 GHz at the three corners, into doc/sweep_frequency.csv and .png |
| `make sweep-bias` | the model's S21 and noise figure at 6 GHz with the cell current from half to twice its design value, into doc/sweep_bias.csv and .png |
| `make datasheet` | the datasheet (doc/datasheet.md) from its template, with its tables and curves, from the last whole sign-off run, and Touchstone files of the extracted core under build/touchstone/ |
| `make layout-png` | the layout pictures of the active cells |
| `make placement-png` | the macro's placement picture and the areas of its cells, core and macro |

The project needs these tools on the machine: `signoff`, the sign-off command, which judges every row
of the specification over the corners and mismatch, ngspice 45, a Python with KLayout's module
(`$PYTHON_EXE`), and the IHP SG13G2 kit under `$PDK_ROOT`. The last line of a signoff run is its
verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, which CI prints at the end.

The whole CI run (`time bash .ci/run` on a clean clone with an empty HOME, on 8 cores) took
11 min 30 s for commit f372259 (2026-12-24), whose run gives the results table, and 76.0 core-minutes
of user and system time (75 min 20 s and 41 s). That is inside the 80 core-minutes set for the
single-ended macro, and leaves about 74 of the 150 core-minutes of CI for the differential variant.
On a machine of two cores that count comes to about 40 minutes (estimated, not run). A second clean run, of commit dee5f9d with shared/ beside it, which changes only the documents,
the bias sweep's time-out and the pending list, took 11 min 2 s and 74.0 core-minutes. Both
configurations ended SIGNOFF PASS in both runs. Commit 0931324 had spent about 121
core-minutes in 18 min 6 s. The transients of the extracted macro set most of the cost, and Design
failures ("Saving fewer nodes did not shorten the transients", "CI over its budget after the first
cuts") says where it went. `make test` runs the drawn cells' configuration in the background beside
the amplifier's and prints its log when both have ended.

## Pins

| Pin | Kind | Level |
|---|---|---|
| rfin | RF input, AC coupled | 50 ohm, -20 dBm nominal, -14 dBm largest |
| rfout | RF output, AC coupled | 50 ohm |
| iref | reference current into the pin | 200 uA from its own supply, at most 20 pF on the pin with pad and lead |
| vcc | supply | 2.375 to 2.625 V |
| pd | power-down input, 2.5 V CMOS | high or floating is off, edges up to 100 ns simulated |
| vss | ground and substrate | 0 V |

## Blocks

Every block is a leaf cell drawn by `layout/core.py` (`make layout`, into build/gds/) from the kit's
fixed npn13G2 and its PCells, except the coils and the top level. Every cell is clean in DRC and LVS
and holds a row of its own in `signoff run signoff/core.toml`, whose `area_um2` figures give the areas
below (the CI run named under Results).
The kit's own rule deck (its run_drc.py with the density rules left out, run with KLayout on every cell
of commit 7818e01 on 2026-12-25, outside CI) is clean on every cell too, but it takes any pSD Activ in
PWell for a substrate tie, the npn13G2's contactless ring included. Read with contacted ties only, the
kit's latch-up rule LU.b also holds in every cell: no part of an N+ Activ outside NWell lies more than
20 um from a contacted ptap1. That reading was run with a KLayout script on the same cells, outside the
project's checks and CI. The bias mirror meets it with a second row of ties above its MOS devices, fed
on Metal2 from a dummy's emitter, inside the cell's outline, so its area is unchanged. The results
table's run was drawn without that row. With it, the bias_mirror block bench at typical (`signoff sim
signoff/core.toml bias_mirror --corner typical`, extracted cell, commit e08309b against 7818e01) moved
by at most 0.11 percent: vb1's wake-up from 14.829 to 14.845 ns, the loop's unity-gain frequency from
72.865 to 72.831 MHz and its phase margin from 71.273 to 71.264 degrees, with its other figures
unchanged as the bench prints them.

| Block | File | Contents | Area (um2) |
|---|---|---|---|
| gain_cell | circuits/gain_cell.spice | 20 CE npn13G2 at 0.2 mA, each with a 270 ohm rppd ballast, 4 CB npn13G2, a 10 + 10 kohm divider from the collector to the cascode node, cascode base decoupling behind 25 ohm, output snubber | 4,757 |
| bias_mirror | circuits/bias_mirror.spice | reference device and ballast drawn as a CE device of a cell, sg13_hv cascode on vb2, 12.4 kohm base feed, sg13_hv nMOS follower with a 1 mA bleed, vb2 from one Vbe over 490 ohm, fed by 470 ohm from vccs | 4,498 |
| pd_switch | circuits/pd_switch.spice | pd buffer with pull-up, reference sense at 1.25 V, pMOS header with a 6 kohm gate resistor and TopMetal1 straps, vccs pull-down, bias release on vccs against the pin, vb1 and vb2 clamps, reference pass gate and dummy switch in an n-well on the pin, dummy load released on vb1 | 21,402 |
| base_termination | circuits/base_termination.spice | 50 ohm rppd to vb1f, 30 pF from vb1f to vss, 100 ohm feed from vb1, the m-derived shunt's 76 fF MIM | 27,278 |
| collector_termination | circuits/collector_termination.spice | 50 ohm rppd from vccs to d0, drawn as the base termination's, 800 ohm vb2 feed from d0, 8 pF from vb2 to vccs | 7,661 |
| dc_block | circuits/dc_block.spice | 20 pF in three MIMs, used at rfin and rfout | 14,557 |
| base_padding | circuits/base_padding.spice | 71 fF MIM on taps g2 to g4 | 146 |
| collector_padding | circuits/collector_padding.spice | 176 fF MIM on taps c1 to c3 | 204 |
| end_padding | circuits/end_padding.spice | 14 fF MIM on taps g1 and c4 | 95 |
| output_loss | circuits/output_loss.spice | 150 ohm and 25 fF from d5 to vss, the loss above the band | 83 |
| supply_decoupling | circuits/supply_decoupling.spice | 100 pF on vccs and 20 pF on vcc | 88,682 |
| coil | circuits/coil.spice | L with series R for Q 10 at 10 GHz, its oxide capacitance half at each end | model, not drawn |
| sage_ladder | circuits/sage_ladder.spice | the 11 coils, the 20 cell instances, the pins and the wire loads (the kit's `cparasitic`) | top, not drawn |

### Area

The drawn core (four gain cells, bias_mirror and pd_switch) takes 44,929 um2, and the 20 cell
instances take 198,615 um2. The macro with its coils fits in 1,096 x 455 um (0.50 mm2), as placed by
`make placement-png` (doc/plot_placement.py, run on commit 3288a57), which reads the cells' GDS and places them and the
coil sites without wires. The coils are octagons of two turns, 5 um track and 2 um gap, whose outer
diameters (96.6 um for a section coil, 63.4 um for a half coil, 83.8 um at the base line's end and
65.8 um in the m-derived arm) come from the modified Wheeler formula in model/sizing.py. Coils are
kept half the larger diameter apart, edge to edge, because the line model has no mutual inductance.
A filament estimate of two section coils, worked by hand while the rule was chosen and not a script
of the project, gave a coupling factor of 0.8 percent at that gap. Cells are kept a
quarter of a coil's diameter from it, so that their metal lowers its Q little, and 10 um from each
other for the wires. The decoupling (88,682 um2) is the largest cell. The macro holds 138,859 um2 of
MIM (the same script), which Design review (R14) compares with the kit's recommendation for a whole
chip.

![Placement of the macro](doc/macro_placement.png)

`make layout-png` draws the pictures of the active cells below, without the kit's device text.

![gain_cell](doc/gain_cell_layout.png)
![bias_mirror](doc/bias_mirror_layout.png)
![pd_switch](doc/pd_switch_layout.png)

The line values come from `python3 model/sizing.py` (0.637 nH and 255 fF a section). Each tap
holds the drawn cell's 121 fF input or 47 fF output capacitance (at 6 GHz, `model` bench at typical,
extracted cell), its padding with the
padding cell's own 1 to 3 fF of wiring, its wire load and half of each neighbouring coil's
capacitance. The first base tap and the last collector tap are padded lighter, to take up the DC
blocks' plates (116 fF on the bottom plate, 20 fF on the top plate) and the load of the line ends.

The padding was set on the `sparam` bench at typical (extracted cells, runs by hand on the wire-load
commits ece299f to ddb7dbc, not kept) rather than to 255 fF a tap, because the line
ends carry load that no tap padding removes: 36 fF on gm, where the wire to the base termination
crosses that cell to its port, and 21 fF on d0. At 255 fF on every tap, S21 flatness and S22 were
as before but the group delay variation rose by 1 ps. The base taps were therefore lightened to
232 fF and the collector taps set at 262 fF, which holds every small-signal figure at typical at
least as well as before the loads were added.

### Wire loads and coil capacitance

The top level carries a `cparasitic` on each net that crosses the placement (`make placement-png`
on commit 3288a57, an estimate from the placement, not an extraction), so the loads follow the
cap corner. `make placement-png` prints each net's wire length and load. A wire is taken as TopMetal2,
5 um wide, from the nearest edge of a coil or of the shape under a cell's port label to the other
end, at 78.5 aF/um over the substrate and 154.3 aF/um over a cell. These are the nominal figures of
the kit's Magic extraction rules (TopMetal2 to substrate and to TopMetal1).

| Net | Wire (um) | Load (fF) |
|---|---|---|
| b0 | 16 | 1.3 |
| g1 to g4 | 136 to 143 | 12.5 to 13.0 |
| gm | 173 | 25.2 |
| gmx | 55 | 7.2 |
| d0 | 93 | 13.1 |
| c1 to c4 | 118 to 127 | 10.3 to 10.9 |
| d5 | 33 | 3.1 |
| vb2 | 1,714 | 182 |
| vb1 | 997 | 103 |
| irefm | 701 | 58 |
| vccs | 408 | 42 |

The nets from the macro's pins are not placed and carry no load. Each coil's capacitance to the
substrate is the TopMetal2 area of its track (3.233 aF/um2) and the fringe of its outer and inner
outline (31.175 aF/um), because its turns are 2 um apart, far closer than their height over the
substrate. `python3 model/sizing.py` prints it, and half of it is put at each end. The underpass is
left out.

| Coil | L (nH) | C (fF) |
|---|---|---|
| section | 0.637 | 26.6 |
| half | 0.318 | 16.1 |
| base line's end | 0.509 | 22.5 |
| m-derived arm | 0.340 | 16.9 |

### The cascode in every mode

In operation the 50 ohm collector termination drops about 0.8 V, and vb2 sits about 0.8 V above the
cascode node, so every cell device has at least 0.55 V and the CB devices stay near 1 V. Whenever a
cell carries no current, its collector rises to vccs. Its cascode divider then holds the cascode
node at half the collector line within a few nanoseconds, so the CE and CB devices each take half of
vccs. While the cells' current is partial (a late or lost reference current, wake-up), vb2 follows
the line through its 800 ohm feed, and on fast vccs edges its 8 pF bypass to vccs carries it. The feed
leaves the line's AC termination at 47 ohm, and the termination resistor was not raised for it,
because each ohm costs 16 mV of headroom at slow_cold.

### Power-up, wake-up and power-down

The header is enabled only while pd is low and the iref pin is above about 1.25 V, so a missing
reference current keeps the macro off. While vcc itself powers up, the sense starts in the missing
state, because its weak output is coupled to vcc, so the header stays off until the sense has
settled. The bias is released only once vccs stands about 0.15 V above the reference pin. The pin
sits at one gate voltage over a Vbe (about 1.65, 1.8 and 1.95 V at fast_hot, typical and slow_cold),
which follows what the cells need of vccs to stay out of saturation. Until then vb1 is clamped, the
follower's gate is held at ground and the pass gate is off. A vcc ramp with the reference already on
the pin therefore leaves the cells off until vccs is up. The pass gate and the dummy's switch sit in
an n-well of their own on the pin, which stands above vcc while vcc ramps up, so no junction of the
pin is forward-biased into the vcc well.

When pd falls, the header's gate discharges through 6 kohm, so vccs ramps in about 9 ns (10 to 90
percent, `pd_switch` block bench at typical in the CI run named under Results). The comparator then
releases the bias, and the dummy load holds the reference pin near its level until vb1 is within
about 0.1 V of its own, when the mirror takes over. vb1 charges after vccs, not beside it, so
wake-up takes about 20 ns longer than it did before the release was added. The wake-up figures are
timed from the start of a 200 ps pd edge, so they also hold timed from pd crossing half of vcc. A
slower edge lengthens wake-up from either point (Design review, R25). When pd rises, the pass
gate cuts the follower from the pin and vb1 is clamped at once, so the cells turn off before the
header, whose gate charges through the same resistor. vccs is pulled down once the header is off,
vb2 rides down on its bypass, and the vb2 clamp closes once vccs is below the nMOS threshold.

The header carries the macro's 18 mA between two TopMetal1 straps fed from their middle. Its drop at
full current is held by the row `header_drop` of the `pd_switch` block bench, extracted with
capacitance and wire resistance.

## Operating point

Collector and cascode-node voltages of the four cells, from the operating point of the `sparam` bench in
the run above (extracted cells).

| Node (V) | typical 2.5 V | slow_cold 2.375 V | fast_hot 2.625 V |
|---|---|---|---|
| collector, cell 1 to cell 4 | 1.60 to 1.51 | 1.42 to 1.32 | 1.79 to 1.69 |
| cascode node | 0.79 | 0.65 | 0.93 |
| least Vce of a cell device | 0.72 | 0.59 | 0.76 |
| greatest forward Vbc of a cell device | 0.16 | 0.28 | 0.05 |

## Line model

model/line.py is a lossy-line model of the amplifier. It solves the node voltages of both lines with
each cell as a two-port. The `model` bench (model/bench.py) simulates the extracted gain cell, biased
as in the macro, from 60 MHz to 60 GHz at the same corner, and the model takes its Y parameters and
the correlation matrix of its base and collector noise currents at each frequency. The bench also
simulates every extracted passive cell alone and places each where the design puts it, so a slip in
the top level shows as a disagreement. The model then gives S21 over the band and the noise figure at
6 GHz beside the whole transistor amplifier's, and the rows `model_agreement` (S21 at 6 GHz, at most
1 dB), `model_band_agreement` (S21 from 0.5 to 12 GHz, at most 0.5 dB) and `model_noise_agreement`
(noise figure at 6 GHz, at most 0.2 dB) hold the differences. The model carries the same wire loads
and coil capacitance as the top level, and a test holds its wire table to the netlist's.

Two gaps of an earlier model were closed. Its S21 fell up to 2 dB short of the transistors below
0.5 GHz, because it took vb1f and vccs to ground through their bypasses alone, where the circuit
also holds them through the vb1 follower and through the header and the supply. Its noise figure was
0.4 dB low. About half of that came from the cell's base and collector noise taken as 94 percent
correlated from a fit at one frequency, where the cell's own `.noise` gives 45 percent at 6 GHz (the noise tables that the `model` bench writes at typical, extracted cell). The
other half was in the `noise` bench, whose source resistor at `temp=16.85` had the noise of 317 K in
ngspice 45. A one-resistor deck, run by hand and not kept, shows
it. The bench now uses a noiseless source and adds the source's noise at 290 K, which lowered its
noise figure by about 0.2 dB. At typical it was 4.51 dB in the CI run of commit b90348e and is
4.37 dB in that of commit 4f5710d, which also drew the passives (extracted cells).

## Open items

signoff/pending lists no row of either configuration, and names the differential variant, which is
not built yet. Design review keeps the findings of the reviews with their runs, and
Design failures each failure met with its cause and fix. These stay open:

- pd driven above vcc while vcc is down forward-biases the pd pull-up's drain (R22), so the receiver
  must keep pd at or below vcc through power-up.
- At the -14 dBm tone the CB devices of cell 4 reach 0.50 V of forward Vbc at slow_cold and 2.625 V,
  which no row judges (R23).
- A reference current above 200 uA saturates the cells through wake-up at slow_cold (R24).
- The slow process at 85 C, which the corners leave out, gives the least S21 and the slowest wake-up
  (R25).
- The macro's MIM area (R14), the mirror's mismatch (R11) and the thermal coupling of the hot
  devices (R12).
- The what-if inductances were run at typical only.
