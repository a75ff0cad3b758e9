# sage-ladder datasheet

sage-ladder is a distributed-amplifier hard macro on IHP SG13G2. It gives at least 9 dB of gain from
0.5 to 12 GHz between 50 ohm ports and is meant as the post-TIA gain stage of a burst-mode optical
receiver. Four cascode npn13G2 gain cells couple a base line and a collector line, each an artificial
line of constant-k T-sections (50 ohm, 25 GHz cutoff). The base line ends in an m-derived half section
(m = 0.6) before its rppd termination. Between bursts the macro is powered down by a pMOS header, and
it wakes from its pd pin.

```
rfin -Cdc--Lb/2-+--Lb--+--Lb--+--Lb--+-(1+m)Lb/2-+-Rb- vb1f (30 pF)
                |      |      |      |           +- m*Cb/2 + (1-m^2)Lb/(2m) - vss
               g1     g2     g3     g4    gain_cell x4, cascode bases on vb2
                |      |      |      |
vccs -Rc--Lc/2--+--Lc--+--Lc--+--Lc--+-Lc/2-+-Cdc- rfout
      d0 -800 ohm- vb2 (8 pF to vccs)        +- 150 ohm, 25 fF - vss
vcc --[pd_switch: header with RC gate, bias release, clamps, iref pass, dummy]-- vccs --[bias_mirror]-- vb1, vb2
```

The coils are not drawn. They are modelled as lumped inductors with the series loss of a Q of 10 at
10 GHz, and you place them in the top-level layout. The macro has no synthesisable
logic. Its power-down sequencing is transistor-level, inside pd_switch, so there is no RTL and no
OpenROAD flow.

## Pins

| Pin | Kind | Level |
|---|---|---|
| rfin | RF input, AC coupled | 50 ohm, -20 dBm nominal, -14 dBm largest |
| rfout | RF output, AC coupled | 50 ohm |
| iref | reference current into the pin | 200 uA from its own supply |
| vcc | supply | 2.375 to 2.625 V |
| pd | power-down input, 2.5 V CMOS | high or left open is off |
| vss | ground and substrate | 0 V |

## Absolute maximum ratings

| Quantity | Rating | Basis |
|---|---|---|
| Supply vcc | 2.625 V | highest supply simulated |
| Junction temperature | -40 to 85 C | corners simulated |
| Collector-emitter voltage of any npn13G2 | 1.5 V | rule of the specification |
| Reverse base-emitter voltage of any npn13G2 | 1.0 V | rule of the project |
| Reference current | 160 to 200 uA | every row of sparam, power, wake and stress holds there at typical, slow_cold and fast_hot (`make ratings`, doc/ratings.md); at the slow process and 85 C, 160 uA with a 100 ns pd edge fails the wake-up row (Design review, R25); at 220 uA the cells saturate through wake-up at slow_cold |
| Capacitance on the iref pin | 20 pF | the only value simulated |
| vcc ramp at power-up | 1 to 10 us from 0 V, with the reference current up or absent | `power_up` at every corner (1 us, in CI) and `make power-up-cases` (10 us, no reference) |
| pd while vcc is down | not above vcc | pd driven high before vcc forward-biases the pd pull-up's drain into the vcc well (Design review, R22) |
| RF input power | -14 dBm | largest level simulated (in `stress`) |
| pd edge | 100 ns, 10 to 90 percent of vcc | slowest edge simulated on the macro (`stress_sequence`) |

No other pin capacitance was simulated, so none is rated. The pd buffer was
also driven with 300 ns edges in the `pd_switch` block bench, which gives its switching levels
below.

The collector-emitter rule is held in every mode that the benches run. In operation the 50 ohm
collector termination drops about 0.8 V, so the CB devices stay near 1 V. Whenever the cells carry no
current (a reference current that is late, absent or lost, the moments of wake-up and power-down
entry, and power-down pulses shorter than a wake-up) each gain cell holds its cascode node at half
the collector line, and vb2 follows the line, so the CE and CB devices share vccs.

## Operating conditions

| Quantity | Range |
|---|---|
| Supply vcc | 2.375 to 2.625 V, with at most 0.5 ohm and 0.5 nH of grid |
| Temperature | -40 to 85 C |
| pd low (on) | 0 V, driven through 100 ohm, edges of 200 ps to 100 ns |
| pd high (off) | vcc, driven the same way, or left open on a pad of about 1 pF |
| pd switching levels | {pd_levels} |
| Reference current | 160 to 200 uA into iref from a source of its own (200 uA nominal), with up to 20 pF on the pin |

## Results

Every figure below comes from {run}, whose verdict was {verdict}. Every cell of the macro is
extracted from its drawing (capacitance, and wire resistance for pd_switch) under the lumped coils.
Least and greatest run over the corners and the mismatch samples that each row is judged at. S21 is
lowest at the slow process and 85 C, a crossing that these corners leave out (Design review, R25).
The small-signal figures are taken with 0.5 ohm and 0.5 nH of supply grid. A stiffer supply raises
the group delay at 1 GHz, and so its variation. The compression point, which the specification gives
on the schematic, is taken on the extracted cells here.

{results}

A row that is missed stands in signoff/pending, as Design failures describes. The figures of the crossings (fast_hot at 2.375 V, slow_cold at 2.625 V) are in the README.

## Curves

![S-parameters](datasheet_sparam.png)

![Noise figure](datasheet_noise.png)

![Wake-up](datasheet_wake.png)

## Line model

A Python model of the lossy lines (model/line.py) takes each cell's Y parameters and noise
correlation over frequency from a simulation of the extracted gain cell, biased as in the macro, at
the same corner, and the values of every extracted passive cell simulated alone. The table compares
the model with the transistors, from the `model` bench of the same run. The curves of S21 and of the
noise figure above give the model dashed beside the transistors.

{model}

![Model against transistors](datasheet_model.png)

The frequency sweep (`make sweep-frequency`) and the sweep of the cell current from half to twice its
design value at 6 GHz (`make sweep-bias`) are recorded in doc/sweep_frequency.csv and
doc/sweep_bias.csv. At twice the current the collector line drops so far that the cells saturate.

![Bias sweep](sweep_bias.png)

## Layout

Every cell of the macro is drawn by layout/core.py and is clean in DRC and LVS
(`signoff run signoff/core.toml`, in the same `make signoff` as the results). The top level holds
only the coils and the cell instances, which you wire in the receiver's layout.

The kit's own rule deck (run_drc.py, density rules left out, run with KLayout on every cell of
commit 7818e01 on 2026-12-25, outside CI) is clean on every cell. It takes any pSD Activ in PWell
for a substrate tie, the npn13G2's contactless ring included; read with contacted ties only, its
latch-up rule LU.b holds in every cell too (a KLayout script run on the same cells, outside the
project's checks): no part of an N+ Activ outside NWell lies more than 20 um from a contacted ptap1.
The bias mirror has a second row of ties above its MOS devices for it, inside its outline. The run
that gives the results was drawn without that row; with it, the bias_mirror block bench at typical
(`signoff sim signoff/core.toml bias_mirror --corner typical`, extracted cell, commit e08309b
against 7818e01) moved by at most 0.11 percent, in vb1's wake-up (14.829 to 14.845 ns).

{areas}

The placement below puts the cells in their order along the two lines, with the coil sites as
octagons of the outer diameter that the modified Wheeler formula gives for two turns of 5 um track
and 2 um gap. Coils are kept half the larger diameter apart and cells a quarter of a coil's diameter
from it.

![Placement](macro_placement.png)

![gain_cell](gain_cell_layout.png)
![bias_mirror](bias_mirror_layout.png)
![pd_switch](pd_switch_layout.png)

## Application notes

**pd left open.** An internal pull-up of about 20 uA lifts an open pd pad, and the macro stays off.
The `powerdown_float` row gives the supply current in that state.

**Reference current absent.** The header is enabled only while the iref pin is above about 1.25 V, so
with no reference current the macro stays off and vccs stays at ground.

**Reference current late.** The header turns on once the iref pin passes about 1.25 V, while the
pin still charges to its level. Until the cells' current is up, the cascode divider and the vb2 feed
keep every npn13G2 within the `vce_max` row.

**Reference current lost.** The cells' current is gone within about 100 ns, but the pin falls slowly
and the header opens only after the sense trips, which the `stress_iref_lost` bench gives as
`settled_ns` (hundreds of nanoseconds to over 2 us). The macro is safe in that state (row
`vce_iref_lost`), but draws its bias current until then.

**Power-up.** While vcc ramps up, the reference sense starts in the missing state, and the bias is
released only once vccs stands about 0.15 V above the iref pin, so the cells never run from a low
vccs. The pass gate and the dummy's switch sit in an n-well on the pin, so a pin that stands above a
rising vcc forward-biases no junction. The `power_up` rows hold this through a 1 us ramp at every
corner. Do not drive pd above vcc while vcc is down (Design review, R22).

**Wake-up.** When pd falls, the header's gate discharges through 6 kohm, which ramps vccs in about
9 ns (10 to 90 percent, `pd_switch` block bench). Once vccs passes the pin the clamps and the pass
gate let go. The dummy load holds the pin until vb1 is within about 0.1 V of its level, and the
mirror then takes vb1 the rest of the way. The output tone is within 1 dB of its final level within
the `wake_time` row's figures, and its baseline within the `wake_baseline` row's. These figures are
timed from the start of a 200 ps pd edge, so they also hold timed from pd crossing half of vcc. A
slower edge lengthens wake-up from either point (Design review, R25).

**Power-down entry.** When pd rises, the pass gate cuts the follower from the pin and vb1 is clamped at
once, so the cells turn off first. The header's gate charges through the same 6 kohm, and vccs falls
once the header is off. vb2 rides down on its bypass to vccs, the cascode divider takes the cascode
nodes to ground, and the vb2 clamp closes once vccs is below the nMOS threshold. The `entry` bench
gives the forward base-collector voltage through entry and the least cell node in power-down, and
the dummy load holds the pin near its active level for the next wake-up.

The S-parameters of the extracted core at each corner are written by `make datasheet` as Touchstone
files under build/touchstone/.
