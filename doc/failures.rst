Design failures
===============

Each failure met while the amplifier was brought up is kept here with its cause and fix. Each note
names the bench its figures come from. They are from the schematic unless the note says that the
cells were extracted.

Negative output conductance of the cascode
------------------------------------------

The gain cell's cascode, with its base decoupled through a damping resistor, showed an output
conductance of -1.2 mS at 52 GHz in the ``gain_cell`` bench, which would pull mu below 1 near the top of
the sweep. The resistive base lets the CB stage's output conductance fall with the square of
frequency. A snubber of 25 fF and 33 ohm from the collector to ground now outweighs it above about
1 GHz. A residual dip of a fraction of a microsiemens remains at 30 to 400 MHz (``gout_min_ms``), from
self-heating and from the bias wiring, which is listed as open.

Sweep ending short of 60 GHz
----------------------------

The first ``sparam`` run stopped its decade sweep at 58.9 GHz, so mu was not taken up to 60 GHz and the
measurement refused the run. The sweep now runs to 61 GHz, and mu is taken over the whole sweep.

Header enabled by a late reference current
------------------------------------------

In ``stress`` at typical, the reference current arriving late charged the 20 pF pin at 10 V/us. The
sense inverter tripped near 0.7 V, so the header came up while the mirror input was still far below its
level, and the follower saw 2.6 V collector-emitter. The sense now trips near 1.25 V, and a second stage
lets the enable rise about 60 ns after the pin, and fall at once.

Reference cut before vccs was down
----------------------------------

At power-down entry the pass gate cut the mirror from the pin together with the header, so the follower
lost its current while vccs was still falling, and saw 2.15 V (``stress``, typical). The pass gate and
the dummy load now follow the clamp gate, which rises only once vccs is below the nMOS threshold.

Cascode devices at full vccs during wake-up
-------------------------------------------

The header brought vccs up in about 8 ns, faster than the follower could charge the 50 pF on vb1 and
the feed could charge the 10 pF on vb2. The cells stayed off while the collector line sat at vccs, and
the CB devices saw 1.86 to 2.0 V (``stress``, typical, 2.625 V). The header's kick now stops at about
0.6 mA (a 1/225 replica), and a weak pull-down ramps vccs over about 30 to 40 ns. The follower's collector
resistor was cut to 300 ohm and its bleed raised to 2 mA, and the vb2 feed was halved to 590 ohm, so
vb1 and vb2 rise with vccs. At slow_cold the ramp had to be slowed once more (pull-down length 8 um),
because the cells turn on later there. Wake-up takes about 63 ns at slow_cold as a result.

Header left half on
-------------------

With the slow ramp the header gate crept down for hundreds of nanoseconds, and the ``pd_switch`` bench
still saw 82 mV across the header 300 ns after the release. A second pull-down now closes the header
fully about 120 ns after the enable (35 mV at 18 mA). A first try at about 35 ns snapped vccs up before
the cells were on at slow_cold, and the CB devices saw 1.75 V in ``stress``.

Follower near the limit at fast_hot
-----------------------------------

With a 250 ohm collector feed the follower sat at 1.48 V collector-emitter once vccs was fully up at
fast_hot and 2.625 V. The feed is now 300 ohm, which leaves 1.42 V.

Operating point lost in NaN
---------------------------

At slow_cold and in some mismatch samples the operating point failed, with ngspice reporting that the
npn13G2 self-heating network received NaN. The diode-connected dummy stack of the power-down switch
was the first device to blow up while the solver searched. The benches now give the reference source
a compliance diode to its own supply, set the logic nodes of the power-down switch and the main bias
nodes by ``.nodeset``, and add a 10 Gohm shunt on every node. All three corners and their mismatch
samples then converge in ``sparam``.

Reference current lost while active
-----------------------------------

When the reference current is removed while the macro is on, the 20 pF pin falls only slowly, because
the mirror loop eases its own pull as vb1 sags, and the pin sense at 1.25 V sees the loss after
microseconds. The cells' current is gone within about 100 ns, the collector line rises to vccs and the
CB devices pass 1.5 V. The row ``vce_iref_lost`` stays open after three simulated attempts, all in
``stress_iref_lost`` at 2.625 V:

1. The npn follower, which saw 1.84 to 1.99 V, was replaced by an sg13_hv nMOS, which the 1.5 V rule
   does not bind. The CB devices still reach 1.60 V at typical and 1.55 to 1.65 V over the corners
   (extracted cells, whole sign-off run of commit 46bd61a).
2. One finger of the follower, gated from the pin with its source on vb1, was compared with a weak
   pull-up and set a latch that held the header off until pd or the pin sense cleared it. vccs was
   down within about 50 ns of the loss and the worst device saw 1.27 V (typical) and 1.28 V
   (fast_hot), but the latch gave the operating point a second solution at slow_cold. Which cells
   were extracted in that run was not recorded.
3. The latch was replaced by a charged hold on 97 fF. The row was met as before (1.27 V at typical,
   netlist not recorded), but with the gain cell and bias mirror extracted the operating point of ``sparam``, ``noise``,
   ``power`` and ``bias_loop`` failed at typical and fast_hot, with the npn13G2 self-heating model
   returning NaN at the first iteration. Taking out the sense's pull-up alone made it converge, and
   a stronger hold discharge or other solver options did not, so the sense and hold were removed.

Fix. The three attempts all tried to see the loss sooner. The fix instead makes the state after
the loss harmless. With its CE stage off, each gain cell holds its cascode node at half the collector
line through two 10 kohm resistors, and vb2 is lifted by an 800 ohm feed from the line, so the CE
and CB devices share vccs for as long as the pin sense takes. The bench now runs until the sense has
tripped. ``stress_iref_lost`` gives 1.35 V (typical), 1.40 V (slow_cold) and 1.35 V (fast_hot), the sense tripping 746 ns, 2.35 us and 280 ns after the loss (whole sign-off run of commit b90348e).

Header stalled half-on at wake-up
---------------------------------

The weak ramp of the header gate starved the follower and the cells at about 1.6 V of vccs, and the
RC-delayed full turn-on fired only about 120 ns after the release (``wake``, typical, vccs 1.57 V from
40 to 139 ns, 10-90% ramp 78 to 96 ns). The full turn-on now follows vb1 reaching about 60 mV under
its level, and the dummy load holds the pin until vb1 is up, so the pin no longer charges past its
level while the reference device is off (it reached 2.03 V and overdrove the cells, CB forward Vbc
0.69 V). The ramp is now 44 to 61 ns. A CE device is still forward-biased by 0.55 to 0.59 V during the
ramp on the schematic, because vb2 comes from a divider of vccs while vb1 is set by the mirror, so vb1
reaches its level first. On the extracted cells the header's kick overshoots further, vccs comes up in
about 15 ns instead of 40 ns, and the row ``cell_vbc_wake`` is met (0.29, 0.45 and 0.22 V at typical,
slow_cold and fast_hot in the whole sign-off run of commit e254471). The faster ramp costs the CB devices their
headroom, as the next note describes.

Cascode devices over 1.5 V while the cells' current lags
---------------------------------------------------------

In ``stress`` at 2.625 V on the extracted cells the first cell's CB devices reach 1.66 V (typical),
1.54 V (fast_hot) and 1.73 V (slow_cold) when the header turns on after a late reference current, and
1.57 V at wake-up from power-down. vccs is up within about 15 ns, while vb2 lags it by a few
nanoseconds behind its 590 ohm feed and the cells' current lags by the 12 ns of the vb1 bypass. With
little current in a cell, its collector sits at vccs, and a CB device sees vccs less vb2 plus its own
Vbe at a small current, which is about 1.5 V at 2.625 V and more when cold. The same sum sets the
lost-reference case above. In operation the 50 ohm collector termination drops 0.7 V, which is what
keeps the CB devices near 1 V. The row ``vce_max`` stays open after three simulated attempts:

1. The gain cell's row-end dummies had their collectors on the cascode node and were taken for the
   worst device. They were tied to vss in the schematic and the drawing (DRC and LVS clean). ``stress``
   then gave 1.66, 1.54 and 1.73 V as before, on a CB device (extracted name ``xg1.x40``).
2. A diode-connected sg13_hv pMOS (100 um by 0.45 um) from the collector line's termination end to
   vb2 lifted vb2 whenever the line stood more than a threshold above it. It gave 1.61 V at typical and
   1.70 V at slow_cold (``stress`` at 2.625 V, extracted cells), because it leaves the pMOS's Vsg at that current plus a CB device's Vbe, and
   both grow when cold. It was not kept.
3. A 1 pF capacitor from the header gate to vccs and a ramp pull-down four times as strong slowed the
   schematic's ramp. In ``wake`` at 2.625 V on the schematic the CB devices went from 1.41 to 1.41 V at
   typical and from 1.32 to 1.48 V at slow_cold, while the cells' forward Vbc fell from 0.58 to 0.51 V
   at typical and from 0.55 to 0.45 V at slow_cold. On the schematic it trades one limit for the
   other. It was not drawn, so its effect on the extracted ramp, which the kick's overshoot sets, was
   not simulated.

The figures show a window of about 0.35 V between the line-to-cascode voltage in operation (up to
1.0 V at fast_hot) and the 1.4 V that would hold the rule. A clamp of the collector line against the
cascode node needs a threshold held inside that window over process and temperature, which neither a
MOS threshold nor a Vbe gives alone.

Fix. A ratio does what a threshold could not. The cascode divider of each gain cell puts the cascode
node at half the collector line within a few nanoseconds whenever the cell has no current, vb2
follows the line through its 800 ohm feed while the cells' current is partial, and 8 pF from vb2 to
vccs carry vb2 with vccs on fast edges. The header's gate charges through 6 kohm, which ramps vccs
in 9 to 11 ns (10 to 90 percent in the ``pd_switch`` bench) instead of about 5 ns. The kick, its replica and the full turn-on are gone. ``stress``
gives 1.39, 1.44 and 1.35 V (typical, slow_cold, fast_hot), and the new ``stress_sequence``, with a 20 ns pd pulse and 100 ns pd edges, gives
1.39, 1.44 and 1.36 V (whole sign-off run of commit b90348e). The design target of 1.4 V is missed by
0.04 V at slow_cold.

Headroom read from the grounded dummies
---------------------------------------

Once the row-end dummies were tied to vss, ``sparam`` reported 0 V as the least Vce of a cell device at
every corner (whole CI run, extracted cells), because the dummies have all three terminals on one node. The headroom and forward-Vbc
figures now leave out a device whose terminals are all on one node, and the test cases of the
measurement cover that, so a device with its base on its emitter still counts.

Operating points at the crossings
---------------------------------

On the extracted cells, at slow_cold with 2.625 V, the operating point of ``stress``, with the reference current absent, ended in
"timestep too small". The 10 Gohm shunt that the other decks carry now goes with KLU in the stress deck,
and the run converges. At fast_hot with 2.375 V the first direct iteration of ``noise`` returned the
self-heating NaN, and ``.noise`` accepts only the sparse solver. The noise deck now starts its search
from gmin stepping (``noopiter``), which gives the same noise figure at the three corners to four
digits.

Two loop-gain calculations
--------------------------

The ``bias_mirror`` block bench computed its loop gain in ngspice's control language and gave 80.0
degrees of phase margin at typical, while ``measure.py`` gave 83.7 degrees from the same two injections.
A copy of the cell with a real series source and a shunt current at the follower's base gave 83.7
degrees (run by hand at typical). Both benches now use the tested calculation in ``measure.py``.

Bottom plates of the DC blocks
------------------------------

Once the DC-block MIMs were split into devices within the kit's single-MIM area and their Metal5
bottom plates were modelled (116 fF on each port side), S22 at slow_cold rose to -9.8 dB at 12 GHz
and S21 fell to 9.64 dB (``sparam``, schematic). The first base tap and the last collector tap are
now padded 116 fF lighter, which brought S22 at slow_cold to -12.1 dB.

Taps padded for 16 CE devices
-----------------------------

When each cell went to 20 CE devices to match the bias reference, its input capacitance grew to about
106 fF while the padding stayed at 170 fF, so the base taps carried 281 fF and the flatness at
slow_cold was 2.53 dB. The taps were padded again for the drawn cell's wiring, which gave 2.26 dB on
the extracted cell.

Gain-cell bench at a fixed base voltage
---------------------------------------

The ``gain_cell`` bench held its base at 0.8875 V at every corner, so its cell ran at 1.5 to 7 mA
against the macro's steady 3.9 mA. The bench now biases the cell from the real power-down switch and
bias mirror through the macro's own base and collector paths, and matches the macro's cell current to
four digits. Its headroom loop also covered only 16 of the 20 CE devices, and now covers every one.

Cascode oscillation with an inductive base
------------------------------------------

In the first drawing of the gain cell the CB collector wires crossed the cascode bus, which gave 3.1 fF
from the collector line to the cascode node. With 0.5 nH in series with the cascode base (a what-if run
outside CI) mu fell to 0.967 near 24 GHz, in the manner of a Colpitts oscillator. The cascode bus now
stops short of the CB group and joins under it on Metal4, which cut the coupling to 1.26 fF and gave mu
of 1.006 or more. With the row-end dummies since tied to vss, the same what-if on a copy of commit e254471 gives 1.0025 (typical),
1.0022 (slow_cold) and 1.0080 (fast_hot) on the extracted cells, a thin margin that a drawing with
the cascode base's inductance extracted must confirm.

Loop gain refused with the nMOS follower
----------------------------------------

With the follower changed to an sg13_hv nMOS, ``bias_loop`` refused its sweep because the loop gain did
not start near 0 degrees. The follower's gate draws no current, so the mirror node's DC conductance was
only the reference device's output conductance, whose self-heating part ngspice's ``.ac`` gives with
the wrong sign (-4.3 uS against +5.0 uS in ``.op``, at 0.2 mA and 1 V). A small diode-connected nMOS
now gives the mirror node about 3 uS, and the loop sweeps start at 10 Hz. The margin is 89 to 91
degrees at about 6 MHz.

Reference device at the pin voltage after power-down
----------------------------------------------------

In ``stress`` at 2.625 V the reference device reached 2.06 to 2.13 V just after the release from
power-down. At entry the dead mirror had stayed on the pin, 200 uA charged the pin to 2.57 V, and the
series diode left the reference device at the pin voltage less a small Vbe. An sg13_hv nMOS cascode
gated by vb2 replaces the diode, so the reference device's collector sits at vb2 less a threshold (0.76
V at typical, 0.81 V at fast_hot) and the cascode takes the pin voltage while vb2 is down.

A floating-pd case that could not fail
--------------------------------------

The ``powerdown`` bench floated pd through 1 Tohm to the same driver at vdd, from the same operating
point, so ``idd_float_ua`` equalled ``idd_pd_ua`` to the last digit. The row ``powerdown_float`` now has
a deck of its own with pd on its 1 pF pad from 0 V, and the planted fault that removes the pull-up reads
18,233 uA against 3.6 uA at fast_hot.

Extracted benches too slow for CI
---------------------------------

With the gain cell and bias mirror extracted, ``stress`` at slow_cold took 12 min 50 s against 2 min
53 s on the schematic, which would have taken the whole sign-off run past 20 minutes. ngspice was
solving with SPARSE 1.3. The two stress decks now ask for KLU, which ran the same first 120 ns 4.4
times faster with node voltages equal to within 1e-13 V. The other decks kept SPARSE, because with KLU
the operating point of ``wake`` at slow_cold failed (timestep too small), and KLU breaks ``.noise``.
Once pd_switch was extracted with its wire resistance, ``wake`` at slow_cold took over 17 minutes
with SPARSE in the whole sign-off run of commit ba9c0b9. KLU ran it in 2 min 20 s with the same
figures, but its operating point failed at fast_hot (timestep too small) in the CI run of commit
f5d8993, so ``wake`` stays on SPARSE and is the longest bench of the run. ``entry`` and
``stress_sequence`` use KLU.

Two drawings at once
--------------------

In one whole CI run the planted fault ``header_gate_phase`` was reported as a failed build rather than a
catch. Its copy of the project drew the core while the other fault's copy did, and the kit's PCell
library writes each preprocessed module into the temporary directory under a fixed name
(``ptap1_code_pre.py``) and deletes it after loading, so one run deleted the other's file. The layout
script now gives the library a temporary directory of its own for each run, and three drawings at once
in one tree finish cleanly.

Shunt current in the power-down figures
---------------------------------------

The ``make`` target, which runs every bench at typical, stopped at ``powerdown``, whose operating point
failed there (timestep too small). The power-down rows are judged at fast_hot only, so the sign-off run
had never met it. In ``signoff sim`` of each deck at fast_hot on the extracted cells, a 10 Gohm shunt on every node made it converge, but raised the power-down current at
fast_hot from 0.224 to 0.518 uA, because each of the many nodes near vcc then leaks 0.26 nA to ground.
The floating-pd deck already carried that shunt through its operating-point hints and read 0.909 uA.
Both decks now take a 1 Tohm shunt, which converges at the three corners and leaves about 3 nA in
the figures: ``powerdown`` gives 0.227 uA and ``powerdown_float`` 0.617 uA at fast_hot.

A vb2 feed from the line alone
------------------------------

A first fix of the two collector-emitter rows fed vb2 from the collector line's termination end
through 600 and 600 ohm with 2 pF between them, took 700 ohm from vccs and 850 ohm under the stack,
and resized the collector termination to 54.5 ohm for the feed's shunt. ``stress_iref_lost`` met its
row (1.34 V at typical, 1.39 V at slow_cold), but ``stress`` still gave 1.60 V at typical and 1.64 V
at slow_cold. The header's kick took vccs up in about 5 ns, faster than the feed could charge the
10 pF on vb2, and at power-down entry, with the cells turned off first, the cascode nodes floated at
1.13 V while vb2 was clamped, which put 1.16 V of reverse bias on the CB devices' base-emitter
junctions and 1.6 V on a CE device at the next wake-up. The larger termination and the feed current
also lowered the collector line by 40 to 80 mV at slow_cold, and ``wake`` there gave 0.50 to 0.53 V of
forward Vbc against the row's 0.45 V. The figures are from ``signoff sim`` of single benches on the
extracted cells, with circuits between commits 1048bee and ba9c0b9 that were not committed. The
cascode divider, the vb2 bypass to vccs and the RC gate were added, the feed went to 800 ohm, and the
termination stayed at 50 ohm, which leaves the line's AC termination at 47 ohm.

Cascode divider that cost headroom
----------------------------------

With 5 kohm in each arm the divider drew 0.14 mA a cell from the collector line at slow_cold, which
lowered the line by 28 mV and raised the CB devices' forward Vbc at the operating point to 0.32 V
(``sparam``, slow_cold, extracted cells, circuits not committed). Each arm is now 10 kohm, whose time
constant with the cascode node is still a few nanoseconds.

Dummy load let go at once
-------------------------

With the kick and the full turn-on gone, the dummy load's release on vb1 was taken out too, so the
dummy let go of the pin as soon as pd fell. The pin then charged past its level while the reference
device was still off, vb1 overshot by 6 mV for about 100 ns, the cells drew about 10 percent more,
and ``wake`` at slow_cold gave 0.515 V of forward Vbc (circuits not committed, extracted cells). The
release on vb1 was put back. Wake-up at slow_cold then takes 55.5 ns instead of 42.5 ns, because
the mirror takes the last 0.1 V of vb1 itself.

Header ramp against vb2
-----------------------

With a plain inverter on the header gate, or 2 kohm in series with it, vccs rose in 5 to 6 ns, and
``wake`` at slow_cold and 2.375 V still put 1.48 V on a CB device at 36 ns, when the line stood at
2.16 V and vb2 had reached only 1.48 V (circuits not committed, extracted cells). The gate now charges
through 6 kohm, and vb2's resistive feed was lowered to 470 ohm from vccs, 490 ohm under the stack
and 800 ohm from the line. With the divider, active power at typical went from 45.8 to 47.2 mW.

MIM plates joined at their edge
-------------------------------

The first drawing of the DC blocks, the terminations and the decoupling joined the MIMs' top plates
with TopMetal1 bridges that met each plate at its edge. LVS then saw every MIM of a bank on a net of
its own, and DRC gave MIM.e (TopMetal1 within 0.6 um of a MIM) and TM1.b at each bridge
(``signoff run`` on the new cells with ``--only drc,lvs``). Each bridge now reaches 1 um into both plates,
as the gain cell's decoupling does, and every new cell is clean in DRC and LVS.

Top plates of the DC blocks
---------------------------

The hand estimates of the top level gave each DC block only its bottom plate (116 fF). The drawn
block also has 19.6 fF from its top plate to the substrate, which sits at rfin and at the collector
line's output end d5, and each termination adds about 10 fF of wiring at its line end (extraction of
the new cells). With the end taps padded to 100 fF, the padding that replaces the old 97 fF MIM and
its 5 fF of wire, S22 at typical was -12.5 dB against -13.4 dB before the cells were drawn, and the
least S21 11.56 dB against 11.68 dB (``sparam``, extracted cells, circuits not committed). The first
base tap and the last collector tap are now padded to 79 fF, which gives -12.8 dB and 11.61 dB.

Source resistor noisier than its label
--------------------------------------

The ``noise`` bench gave its 50 ohm source ``temp=16.85`` so that it would have the noise of 290 K.
A one-resistor deck, run by hand and not kept, shows that ngspice 45 gives such a resistor the noise
of 317 K, 27 degrees more than its label, while ``dtemp`` behaves as written. Every noise figure of the bench read 0.17 to
0.21 dB high, and the line model seemed 0.4 dB low against it. The source is now noiseless, and the
measurement adds the source's own noise at 290 K.

Model grounded through its bypasses alone
-----------------------------------------

Below 0.5 GHz the line model fell up to 2 dB short of the transistors (frequency sweep of the model
against ``sparam`` at fast_hot, extracted cells, before this change), because it took vb1f and vccs
to ground through their bypass MIMs only. In the circuit the vb1 follower holds vb1f through 100 ohm,
and the header ties vccs to the pin's decoupling and the supply. The model now has both paths, and
its cell takes its Y parameters and noise correlation over frequency from the cell's own simulation
instead of a fit at 6 GHz, whose base and collector noise were 94 percent correlated against 45
percent in the cell's ``.noise``.

Stress operating point lost at fast_hot
---------------------------------------

In the CI run of the drawn passives, ``stress`` at fast_hot and 2.625 V found no operating point
with the reference current absent (dynamic gmin, true gmin and source stepping all failed, with the
dummy's npn13G2 named at the first time point), though the same deck converged on another
extraction of the same layout, whose header came out with its pieces in another order. The deck
now raises gmin to 100 pS. The failing run's netlist, simulated by hand with that option, then
converges and runs to its end in 390 s, and the CI run of commit 4f5710d passes.

Saving fewer nodes did not shorten the transients
-------------------------------------------------

The stress, entry, sequence and lost-reference decks wrote every node of the extracted macro, about
1 GB a run. They now save the npn13G2 terminals and the nets their figures read, from a list that
``benches/measure.py saves`` writes from the run's own netlist. ``entry`` at typical gave the same
figures, but took no less time, because the solver and not the output sets its cost. A profile of
the first 60 ns of ``entry`` at typical (one thread, by hand, not kept) took 50 s on the extracted
cells, 35 s with pd_switch extracted with capacitance only and 17 s with pd_switch as its schematic:
the header's 180 fingers and the 1,500 resistors of its vcc and vccs nets set most of the cost. At
the configuration's reltol of 1e-4 one time step in seven was rejected. The long transients now run
at SPICE's default reltol of 1e-3, which gave the same ``entry`` and ``stress`` figures within 1 mV
at typical. ``power`` and ``powerdown_float``, whose circuits are quiet, now take 0.2 ns and 1 ns
steps in place of 20 ps and 100 ps, with the same figures within 0.2 nA and 0.01 mW.

Model fault candidates too small to see
---------------------------------------

A planted slip in the top level must move the line model's figure past a model row. The arm coil of
the m-derived section at the half-section value, the same coil ten times too large, the last
collector half coil at a full section's value and a collector tap given the end padding all moved
``model_band_agreement`` to 0.32 to 0.47 dB at typical (``model`` bench before the wire loads were
added, extracted cells), under its 0.5 dB limit, because the line
spreads a local error over its four cells. The third cell's collector netlisted on the second tap
moves it to 1.05 dB at typical, and to 0.82 to 1.05 dB over the three corners with the wire loads, and it is the planted fault
``cell_tap_swap``.

Wire loads on the old padding
-----------------------------

With the wire loads and the coils' capacitance added and the padding left as it was, each tap
carried 31 to 39 fF too much. S21 fell to 10.86 dB and the group delay variation rose to 21.8 ps at
typical, over the stretch row's 20 ps (``sparam``, extracted cells, before the padding was trimmed
again). Cutting each padding by its own tap's added load was not enough either (S21 11.47 dB,
flatness 1.07 dB, 16.7 ps), because the line ends carry load that no tap padding takes back: 36 fF
on gm and 21 fF on d0. Padding every tap to exactly 255 fF left the group delay 1 ps worse. The
base taps now sit at 232 fF, the collector taps at 262 fF and the end taps carry 14 fF of padding,
which gave S21 11.65 dB, flatness 0.92 dB and 15.05 ps at typical.

Band sweeps joined on a shared point
------------------------------------

The first measurement that joined the in-band linear sweep of ``sparam`` to its logarithmic sweep
kept the lower of two nearly equal frequencies, not the point of the table given first, so the
group delay could be taken across two runs. Its test with the tables in both orders caught it, and
the point of the first table is now kept.

Bias release on a divider of vccs
---------------------------------

The first hold on the cells at power-up released them once a divider of vccs turned an nMOS on. It
released at 2.50, 2.14 and 1.76 V of vccs (slow_cold, typical, fast_hot, ``power_up`` on the
schematic), a spread of 17 percent against a window of about 11 percent, so slow_cold at 2.375 V
never released, and a trim for it gave 0.505 V of forward Vbc at fast_hot. vccs is now compared
with the reference pin, whose level follows what the cells need. The comparator first had a strength
ratio of 12, whose offset grew from 0.15 V at 1 uA to 0.4 V at 20 uA, and slow_cold at 2.375 V again
never released. A ratio of 3 fixed it. At 1 uA its output took about 75 ns to rise at wake-up, and
``wake`` at typical read 88.5 ns, so it now runs at about 20 uA.

Wake-up later with the bias release
-----------------------------------

vb1 now charges only once vccs is up, where it charged alongside it before, so wake-up takes about
20 ns longer: 66.5 ns at typical and 79 ns at slow_cold, against 45 and 55.5 ns before (``wake``,
extracted cells). Both stay within the specification's 100 ns. The output's baseline settles later
again, at 86 ns at slow_cold.

Three junctions on the pin
--------------------------

The review named the pass gate and the dummy's switch, whose p+ junctions on the pin were
forward-biased into the vcc well. The dummy's 1 uA keeper was a third, since its drain (dummy_top)
stands above vcc while vcc ramps up, and it is now an nMOS. Moving the pass gate's well alone would
have left its gate at 0 V with vcc down, so the pin would have fed vb1 and lifted vccs above vcc
into the header's own junction. This was reasoned from the circuit and not simulated. The pass
gate's gate is now pulled to the pin until the bias is released.

Stress operating point at slow_cold and 2.625 V
-----------------------------------------------

With the bias release in pd_switch, ``stress`` at slow_cold and 2.625 V, which starts with the
reference absent, found no operating point (gmin and source stepping failed). gmin at 1 nS let
source stepping finish on one extraction but not on the next, so the deck now gives hints for the
macro held off by the missing reference, which converge at once at every corner.

CI over its budget after the first cuts
---------------------------------------

With only the nodes saved, the default reltol, the quiet transients on longer steps and the stepped
compression run, ``.ci/run`` on a clean clone took 12 min 49 s and 85 core-minutes (commit 630233b),
over the 80 aimed for. The ``pd_switch`` block bench, whose four fixtures each hold an extracted
pd_switch with its resistance, took 12 minutes a corner at 0.1 ns steps and reltol 1e-4. It now takes
1 ns steps at the default reltol, with its figures within 0.1 ns and 1 mV. The stress run's steady
stretch before power-down entry was shortened by 100 ns, and the stress, sequence and entry runs take
25 ps steps, 20 a period of the 2 GHz tone.

Bias sweep past its time-out
----------------------------

``make sweep-bias`` at typical had not finished its seven bias points after the bench's 20 minutes,
on the macro with the larger pd_switch and the wire loads and beside the ratings run on the same
cores. The bench now has 40 minutes a corner.

Bias mirror beyond the reach of its substrate ties
--------------------------------------------------

The mirror node's nMOS in ``bias_mirror`` lay about 35 um from the only contacted substrate ties,
under the ground bus, and the top 8.5 um of the cascode and the follower lay beyond 20 um of them,
against the kit's latch-up rule LU.b. The sign-off DRC and the kit's rule deck passed the cell, as
the deck takes the npn13G2's contactless pSD ring for a tie. A second row of ties now runs above
the MOS devices, fed on Metal2 from a dummy's emitter; the runs that show it are under Blocks in
the README and in the design review, R26.
