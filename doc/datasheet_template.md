# sage-ladder datasheet

sage-ladder is a distributed-amplifier hard macro on IHP SG13G2. It gives at least 9 dB of gain from
0.5 to 12 GHz between 50 ohm ports and is meant as the post-TIA gain stage of a burst-mode optical
receiver. Four cascode npn13G2 gain cells couple a base line and a collector line, each an artificial
line of constant-k T-sections (50 ohm, 25 GHz cutoff). The base line ends in an m-derived half section
(m = 0.6) before its rppd termination. Between bursts the macro is powered down by a pMOS header, and
it wakes from its pd pin.

```
rfin -Cdc--Lb/2-+--Lb--+--Lb--+--Lb--+-(1+m)Lb/2-+-Rb- vb1f (120 pF)
                |      |      |      |           +- m*Cb/2 + (1-m^2)Lb/(2m) - vss
               g1     g2     g3     g4    gain_cell x4, cascode bases on vb2
                |      |      |      |
vccs -Rc--Lc/2--+--Lc--+--Lc--+--Lc--+-Lc/2-Cdc- rfout
vcc --[pd_switch: header, clamps, iref pass and dummy]-- vccs --[bias_mirror]-- vb1, vb2
```

The coils are not part of the drawn core. They are modelled as lumped inductors with the series loss
of a Q of 10 at 10 GHz, and you place them in the top-level layout. The macro has no synthesisable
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
| Reference current | 200 uA | the only value simulated |
| Capacitance on the iref pin | 20 pF | the only value simulated |
| RF input power | -14 dBm | largest level simulated (in `stress`) |

No other reference current or pin capacitance was simulated, so none is rated.

The collector-emitter rule is held in these modes. In operation the 50 ohm collector termination drops
about 0.7 V, so in steady operation the CB devices stay under the rule with the largest signal. In power-down vccs is pulled to
ground and the bases are clamped. With the reference current absent the header stays off. The rule
is not held in two modes, and both rows stand open in the table below. When the header turns on before
the cells' current is up (wake-up, or a reference current that arrives late), and when the reference
current is lost while the macro is on, a CB device sees vccs less vb2 plus a small Vbe, which the
`vce_max` and `vce_iref_lost` rows give in the table below. Keep the reference current present before pd falls, and do not remove it while pd
is low.

## Operating conditions

| Quantity | Range |
|---|---|
| Supply vcc | 2.375 to 2.625 V, with at most 0.5 ohm and 0.5 nH of grid |
| Temperature | -40 to 85 C |
| pd low (on) | 0 V, driven through 100 ohm with a 200 ps edge |
| pd high (off) | vcc, driven the same way, or left open on a pad of about 1 pF |
| Reference current | 200 uA into iref from a source of its own, with up to 20 pF on the pin |

## Results

Every figure below comes from {run}, whose verdict was {verdict}. The three leaf cells are extracted
from their drawing (capacitance only) under the lumped lines and the top level, which stays a
schematic. Least and greatest run over the corners and the mismatch samples that each row is judged
at. The compression point, which the specification gives on the schematic, is taken on the extracted
cells here.

{results}

Rows that are missed stand in signoff/pending with three recorded attempts each, as Design failures
describes. The figures of the crossings (fast_hot at 2.375 V, slow_cold at 2.625 V) are in the README.

## Curves

![S-parameters](datasheet_sparam.png)

![Noise figure](datasheet_noise.png)

![Wake-up](datasheet_wake.png)

## Line model

A Python model of the lossy lines (model/line.py) takes each cell's gm, capacitances and losses from a
simulation of the extracted gain cell, biased as in the macro, at the same corner. The designed MIMs
and terminations are simulated alone at that corner too. The table compares the model with the
transistors at 6 GHz, from the `model` bench of the same run, and gives the noise figure of both.

{model}

![Model against transistors](datasheet_model.png)

The frequency sweep (`make sweep-frequency`) and the sweep of the cell current from half to twice its
design value at 6 GHz (`make sweep-bias`) are recorded in doc/sweep_frequency.csv and
doc/sweep_bias.csv. At twice the current the collector line drops so far that the cells saturate.

![Bias sweep](sweep_bias.png)

## Layout

The three leaf cells are drawn by layout/core.py and are clean in DRC and LVS
(`signoff run signoff/core.toml`, in the same `make signoff` as the results).

{areas}

![gain_cell](gain_cell_layout.png)
![bias_mirror](bias_mirror_layout.png)
![pd_switch](pd_switch_layout.png)

## Application notes

**pd left open.** An internal pull-up of about 20 uA lifts an open pd pad, and the macro stays off.
The `powerdown_float` row gives the supply current in that state.

**Reference current absent.** The header is enabled only while the iref pin is above about 1.25 V, so
with no reference current the macro stays off and vccs stays at ground.

**Reference current late.** The enable rises about 60 ns after the pin reaches its level. The header
then turns on before the cells' current is up, and the CB devices pass the 1.5 V rule for a few
nanoseconds (row `vce_max`).

**Reference current lost.** The cells' current is gone within about 100 ns, but the pin falls slowly
and the header opens only after hundreds of nanoseconds. In that time the CB devices pass 1.5 V (row
`vce_iref_lost`). Raise pd before you remove the reference current.

**Wake-up.** When pd falls, a kick takes the header gate to its threshold and a weak pull-down ramps
vccs. The header is closed fully once vb1 is within about 60 mV of its level. The output tone is
within 1 dB of its final level within the `wake_time` row's figures.

**Power-down entry.** When pd rises, the header opens at once and vccs is pulled down within the `pd_switch`
bench's `t_off_ns` (21.0 to 21.5 ns on the extracted cell in the core sign-off of the same run). The base clamps close only once vccs is below the nMOS threshold, so no base-emitter junction
is reverse-biased by more than the `vbe_reverse` row's figure. The reference current then goes to a
dummy load that holds the pin near its active level for the next wake-up.

The S-parameters of the extracted core at each corner are written by `make datasheet` as Touchstone
files under build/touchstone/.
