Design review
=============

The plan was reviewed before design work by reviewers who had not written it and who were given only the
requirements and the plan. Each finding below was shown with a failing case. The plan was then fixed, and
each fix is covered by the bench or run named in the last column. A second reading of the plan and the
specification raised the two cases at the end of the first table.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 28 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - 1
     - serious
     - The bypass of vb1 placed right on the follower's emitter leaves the mirror loop 14 to 30 degrees
       of phase margin, and the impedance of vb1 peaks at 20 to 70 ohm, which spoils S11 near 0.5 GHz.
     - About 100 ohm of rppd between the follower's emitter and the bypass (XRB1 in the top level).
     - ``bias_loop`` prints ``phase_margin_deg`` with the real cells, bypass, bleed and a 20 pF reference
       pin, and ``vb1_impedance_max_ohm`` from 10 MHz to 2 GHz. ``sparam`` covers S11.
   * - 2
     - serious
     - The follower's collector on vccs gives it 1.55 to 1.73 V collector-emitter at 2.625 V.
     - First an rppd in the follower's collector. Since the review of the first cut the follower is an
       sg13_hv nMOS (R1), which the 1.5 V rule does not bind, and the rppd is gone.
     - ``stress``: ``vce_max_v`` over every npn13G2 of the macro, bias network included.
   * - 3
     - minor
     - The collector-substrate capacitance of the CB devices was taken as 22 fF. It is about 1 fF.
     - The collector taps are padded to the cell's measured output capacitance.
     - ``gain_cell`` prints ``cout_ff``, and the padding in the top level follows it.
   * - 4
     - minor
     - The coils' series resistance drops 128 mV along the collector line.
     - j = 4 CB devices, and vb2 as one Vbe over a resistor.
     - ``sparam`` prints ``cell_vce_min_v`` and ``cell_vbc_fwd_max_v`` from its operating point at every
       corner.
   * - 5
     - serious
     - The noise budget left out the coils and the rise of Rn at 85 C.
     - 16 CE emitters a cell, Rn of 32 ohm.
     - ``noise`` at every corner, with every resistor and coil noisy. ``gain_cell`` prints ``rn_ohm``.
   * - 6
     - serious
     - vb2 from an npn follower needs a base above what vccs gives at slow_cold.
     - vb2 is a diode-connected npn over an rppd, fed from vccs through rppd.
     - ``stress`` and the headroom figures of ``sparam`` at slow_cold.
   * - 7
     - minor
     - A stray wire in the block diagram joined the input DC block to the collector line.
     - Diagram redrawn.
     - None needed.
   * - 8
     - serious
     - At slow_cold the CB's base-collector junction is forward-biased by 0.52 V, 0.8 V at the -14 dBm
       peak.
     - Cascode node near 0.75 V, a headroom rule of 0.55 V Vce and 0.45 V forward Vbc.
     - ``sparam`` headroom figures at every corner, ``sparam`` and ``wake`` at slow_cold.
   * - 9
     - serious
     - With iref missing and pd low, the follower's base floats with its collector at vccs, past BVceo.
     - The header is enabled only while pd is low and the reference current flows.
     - ``stress`` holds iref at zero with pd low for its first 100 ns.
   * - 10
     - serious
     - A follower idling on the cells' base current charges the 55 pC of the bypass and the input DC
       block in 70 to 180 ns at slow_cold.
     - A standing bleed of 1 mA on vb1 and a vccs ramp that vb1 can follow. The follower is now a wide
       sg13_hv nMOS.
     - ``wake`` prints ``wake_ns`` and ``vb1_settle_ns`` at every corner.
   * - 11
     - minor
     - During the wake-up ramp the CB sees about 1.42 V at fast_hot while its cell is off.
     - vb1 and vb2 rise with vccs, and vccs is never up without the reference current.
     - ``stress`` through wake-up at 2.625 V, every npn13G2 against time.
   * - 12
     - serious
     - The same weak follower as finding 10, found from the wake-up budget.
     - As finding 10.
     - As finding 10, and ``bias_loop`` with the bleed.
   * - 13
     - minor
     - Equal base resistance on the reference device does not match the drops, so the cells run 5 to 23
       percent low.
     - The reference's base resistor is 12.4 kohm, 80 times the resistance that feeds the cells' bases.
     - ``bias_mirror`` prints ``icells_ma`` (a block bench, run by hand, outside CI), and ``power`` runs 16
       mismatch samples in CI.
   * - 14
     - minor
     - The DC table left out the first half coil's drop and took the CE emitter 20 mV low.
     - Table corrected.
     - The README's headroom table comes from the ``sparam`` operating point.
   * - 15
     - serious
     - With pd low and the reference current absent, late or lost, the follower and the CB devices see
       well over 1.5 V, while the stress bench always supplied 200 uA.
     - The header turns on only while the pin is near its active level, about 60 ns after it gets
       there, and vccs is pulled down when the current is lost. A lost current is still seen too late
       to protect the follower, so that part stays open.
     - ``stress`` holds iref at zero for 50 ns with pd low and then brings it in late.
       ``stress_iref_lost`` removes it while the macro is on, under the row ``vce_iref_lost``, which
       is not met yet.
   * - 16
     - serious
     - In power-down a shunt holds the reference pin near 0 V, so at wake-up 200 uA must charge the pin's
       pad and lead capacitance to about 1.7 V. With 20 pF this alone takes about 170 ns.
     - In power-down the reference current is diverted into a dummy load that holds the pin near its
       active level, and the mirror is cut from the pin. The largest pin capacitance is 20 pF.
     - ``wake`` and ``bias_loop`` carry 20 pF on the reference pin. ``pd_switch`` prints ``pin_step_v``.

Changes after the review
------------------------

The fix of finding 16 changes the plan's ports. The power-down switch gained the port irefm, the
bias mirror's input, so that the switch can hold the reference pin on a dummy load and cut the mirror
from it while the macro is off. The new sequence was checked by the same runs as the findings above
(``stress``, ``wake`` and ``bias_loop`` at every corner), not by a second review of its own.

Review of the first cut
-----------------------

The netlists, benches and waveforms of the first cut were read again, one corner a run. Each
finding below was shown with its failing case at the corner named, and its fix is covered by the run
in the last column.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 28 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Run that covers it
   * - R1
     - serious
     - ``stress_iref_lost`` at fast_hot: the npn follower reached 1.99 V once the reference current
       was lost while active, and every CB device passed 1.5 V from about 155 ns, when the cells'
       current had gone. The pin took 270 ns to reach the 1.25 V sense, and the header opened at
       320 ns.
     - The follower is an sg13_hv nMOS, so the 1.5 V rule no longer binds it, and the reference
       device's series diode is an sg13_hv cascode on vb2. The CB devices still pass 1.5 V. A follower
       sense that holds the header off met the row but broke the operating point, so it is not in the
       design.
     - ``stress_iref_lost`` at every corner, row ``vce_iref_lost``: missed, listed in
       signoff/pending with its three attempts under "Reference current lost while active" in Design
       failures.
   * - R2
     - serious
     - ``wake`` at typical: vccs reached 1.71 V 40 ns after the release, sagged to 1.57 V and waited
       for the RC-delayed full turn-on at 139 ns. The 10-90% ramp was 78 to 96 ns in the
       ``pd_switch`` bench, and the base-collector junctions were forward-biased by 0.59 V (CE) and
       0.51 V (CB) in that window.
     - The full turn-on now follows vb1 reaching about 60 mV under its level, sensed by an nMOS
       on vb1, and the dummy load holds the pin until vb1 is up. The RC delay is gone. The 10-90%
       ramp in the ``pd_switch`` bench is 48 to 65 ns on the schematic and 20 to 24 ns on the
       extracted cell (circuits of commit f04cb85). On the extracted cells vccs comes up faster, which keeps the forward Vbc within its row but lets the CB devices pass
       1.5 V while the cells' current lags (row ``vce_max``, open).
     - ``wake`` at every corner prints ``cell_vbc_fwd_max_v`` under the project's row
       ``cell_vbc_wake`` (at most 0.45 V): met on the extracted cells. ``stress`` prints
       ``vce_max_v``: missed, listed in signoff/pending with three attempts under "Cascode devices
       over 1.5 V while the cells' current lags" in Design failures.
   * - R3
     - serious
     - ``powerdown`` floated pd by a 1 Tohm resistor to the same driver at vdd, from the same operating
       point, so ``idd_float_ua`` equalled ``idd_pd_ua`` to the last digit and the row could not fail.
     - The row ``powerdown_float`` has a deck of its own with pd on its 1 pF pad from 0 V, and the
       current is averaged from 200 ns to 1 us. A planted fault removes the pull-up.
     - ``powerdown_float`` at fast_hot, and the fault ``pd_pullup_removed``, which the row
       catches.
   * - R4
     - serious
     - XCB1 (19,825 um2), XCIN, XCOUT and XCV (13,225 um2 each) and XCS (66,049 um2) were over the
       kit's 5,625 um2 limit for one cap_cmim, and no bottom plate was modelled. About 94 fF on each
       port took S21 at slow_cold to 9.67 dB and the group delay variation to 24.9 ps.
     - Each of them is split into equal devices within the limit (4 for the vb1 bypass, 3 for each
       DC block and the vcc decoupling, 13 for the vccs decoupling), and the bottom plates are modelled
       as 116 fF on each port side. The first base tap and the last collector tap are padded lighter by
       as much.
     - ``sparam`` at every corner, and the 16 mismatch samples.
   * - R5
     - serious
     - ``gain_cell`` held its base at 0.8875 V at every corner, so the cell ran at 4.00, 1.52 and 6.96
       mA (typical, slow_cold, fast_hot) while the macro runs its cells at about 4 mA. Its gm of 38.5,
       28.8 and 45.3 mS would have put a model fed from it off by -2.4 and +1.5 dB.
     - The bench biases the cell from the real bias mirror and power-down switch with 200 uA, through
       the macro's base and collector paths, with three neighbouring cells. Its cell current matches the
       macro's to four digits (3.93 / 3.91 / 3.94 mA) and its gm is 44.9 to 45.2 mS.
     - ``gain_cell`` at every corner, in ``core.toml`` under the row ``cell_transconductance``.

Open cases
----------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Case
     - Run that covers it
   * - pd left floating leaves the macro off
     - ``powerdown_float`` prints ``idd_float_ua`` with pd on its 1 pF pad alone from 0 V, at fast_hot
       (R3).
   * - Reference current absent: every cell off, no npn13G2 over 1.5 V
     - ``stress`` with iref at zero for its first 50 ns, then late (row ``vce_max``).
   * - Power-down entry: the cells turn off before vccs falls, the vb2 clamp closes only once vccs is
       down, and no base-emitter junction sees more than 1 V reverse
     - ``entry`` (rows ``cell_vbc_entry`` and ``cell_node_powerdown``), and ``stress`` through
       power-down entry at 2.625 V, which prints ``vbe_reverse_max_v`` beside ``vce_max_v``.
       ``pd_switch`` prints ``order_ok``.
   * - Wake-up at slow_cold within 100 ns
     - ``wake`` at slow_cold.
   * - -14 dBm at fast_hot: swing on top of the DC stays under 1.5 V
     - ``stress`` carries a -14 dBm tone throughout at 2.625 V.
   * - CI time within 30 minutes on 8 cores
     - The whole CI run, its time recorded in the README.

Review of the drawn core
------------------------

The netlists, the drawing and the waveforms of the drawn core (commit 1048bee) were read again, one
corner a run, on the extracted cells. Each finding below was shown with its failing case, and its fix
is covered by the run in the last column. The figures of the fixes are from the whole sign-off run
of commit b90348e unless the entry says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 28 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Run that covers it
   * - R6
     - serious
     - The two collector-emitter rows were called out of reach, but a what-if with about 500 ohm of
       rppd from the collector line's termination end d0 to vb2 and 2.4 kohm from vccs gave
       ``stress`` 1.31 V (was 1.73 V) and ``stress_iref_lost`` 1.35 V (was 1.65 V) at slow_cold and
       2.625 V.
     - A feed from d0 alone was not enough (Design failures, "A vb2 feed from the line alone"). The
       gain cell now holds its cascode node at half the collector line with two 10 kohm resistors
       whenever its CE stage is off, vb2 takes an 800 ohm feed from d0 and 8 pF of bypass to vccs, and
       power-down entry turns the cells off before vccs falls. ``out_of_reach`` is gone from
       ``vce_iref_lost``.
     - ``stress``, ``stress_iref_lost``, ``stress_sequence`` and ``entry`` at every corner, rows
       ``vce_max``, ``vce_iref_lost``, ``vce_pd_sequence``, ``vbe_reverse``: 1.39, 1.44 and 1.35 V (typical, slow_cold, fast_hot) in ``stress``, at most 1.40 V lost reference, at most 1.44 V through the pd sequence, reverse Vbe 0.07 V.
   * - R7
     - serious
     - ``stress_iref_lost`` stopped at 400 ns while the cascode node was still rising (1.299 to
       1.348 V from 200 to 399 ns), so its worst figure was its last sample.
     - The run goes on to 3 us, with the tone cancelled from 400 ns so that the steps can grow, and
       its measurement fails unless the pin sense has tripped or the collector line has come within
       10 mV of vccs before the end.
     - ``stress_iref_lost`` prints ``settled_ns``: 746 ns, 2.35 us and 280 ns.
   * - R8
     - serious
     - The least mu (1.0069 at slow_cold) sat at the last point of the sweep, 60.26 GHz, and was
       still falling, because the output there is a nearly lossless reflection.
     - A series 150 ohm and 25 fF from the collector line's output end to ground takes 4 mS at
       60 GHz and 0.5 mS at 12 GHz.
     - ``sparam`` at every corner: least 1.0103, 1.0132 and 1.0078, all at 10 MHz, and 1.115, 1.098 and 1.132 above 1 GHz, at the top of the sweep. The cascode-base cases of 0.5 and 1 nH are in the README.
   * - R9
     - serious
     - All 18 mA entered a 3 um Metal1 rail and left on a 3 um Metal3 bus from their west ends, about
       60 mV by the kit's sheet resistances and 6 mA/um against the kit's 1 and 2 mA/um, and no
       bench saw it because the extraction was capacitance only.
     - Both are strapped with 3 um of TopMetal1 over the whole header, with a via stack every 6 um
       and the pins in the middle, and pd_switch is extracted with its wire resistance
       (``parasitics = "rc"``) in both configurations. The drop and current density are given in the
       layout script.
     - ``pd_switch`` in ``core.toml``, row ``header_drop``: 50.0 to 51.5 mV over the corners. Every bench of
       ``sage_ladder.toml`` simulates the resistive extraction of pd_switch.
   * - R10
     - minor
     - At power-down entry vccs fell in about 15 ns while vb2 and vb1 lagged, so cell base-collector
       junctions were forward-biased by up to 0.91 V, and the cascode nodes floated at -0.39 V
       through power-down (``stress``, slow_cold, 2.625 V).
     - At entry the reference pass gate opens and vb1 is clamped at once, and the header's gate
       charges through 6 kohm, so vccs falls only once the cells are off. vb2 rides down on its vccs
       bypass, and the cascode divider takes the cascode nodes to ground.
     - ``entry`` at every corner, rows ``cell_vbc_entry`` (at most 0.45 V) and
       ``cell_node_powerdown`` (at least -0.1 V): 0.31, 0.42 and 0.19 V, and -0.03 V.
   * - R11
     - minor
     - Active power spans 43.6 to 51.3 mW over the 16 samples at typical, because the 80:1 mirror
       rests on one reference device and one ballast.
     - Not done. A reference of several devices at the CE devices' current density needs more
       reference current than the pin's 200 uA, and one at a lower density shifts the ratio.
     - ``power`` over 16 samples, row ``active_power_mismatch``: 44.2 to 50.3 mW over the 16 samples. The design target of
       49 mW in every sample is not met.
   * - R12
     - minor
     - The CB devices (about 0.9 mW each) sit mid-row, and the mirror's reference sat 9 um from the
       vb2 stack and the bleeds. The models heat each device alone.
     - A second dummy moves the hot devices to 13.5 um and more from the reference, and the layout
       script says where each hot device sits and why. No bench sees the coupling.
     - None. The thermal coupling between devices is not simulated.
   * - R13
     - minor
     - Found in this work. While vcc itself powers up, the enable logic passes through a high state
       for about 10 ns, and the header, whose gate now charges through 6 kohm, takes vccs to 1.34 V
       at fast_hot (0.59 V at typical, 0.19 V at slow_cold) with no reference current (``pd_switch``,
       ``noiref_vccs_v``, in ``core.toml`` in the CI run of commit b90348e; ``floatpd_powerup_v`` is
       alike). The cells are off, and the stress of their devices in it was not
       simulated.
     - Not fixed. No macro bench powers up vcc itself, since every deck starts from its operating
       point.
     - ``pd_switch`` in ``core.toml`` prints both figures at every corner, under no row.

Changes after the review
~~~~~~~~~~~~~~~~~~~~~~~~

The fixes of R6 and R10 change the plan. The gain cell gained its cascode divider, vb2 its feed from
the collector line and its bypass to vccs, and the power-down switch lost its kick, replica, slow
ramp and full turn-on (63 to 50 devices). It now turns the cells off before the header at entry. The
new sequence was checked by the runs above at every corner and at the crossings, not by a second
review of its own.

Review of the drawn passives
----------------------------

Drawing the passives of the top level as leaf cells raised the findings below, each shown in the
run named. Every cell is clean in DRC and LVS and holds its own row in ``signoff run
signoff/core.toml``.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 28 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Run that covers it
   * - R14
     - minor
     - The macro holds 139,137 um2 of MIM (layer 36/0 of every cell instance, printed by
       ``make placement-png`` on the drawing of commit 4f5710d; about 79,300 in the decoupling,
       26,500 in the two DC blocks and 19,900 in the base termination), 80 percent of the kit's
       recommended largest MIM area for a whole chip (rule MIM.gR, 174,800 um2).
     - Not fixed. The vccs bank (100 pF) is the collector termination's AC ground and the largest
       share. A receiver chip that needs more MIM elsewhere must take part of the decoupling off the
       macro, for example onto the supply pads.
     - ``make placement-png`` prints the MIM area. No row holds it, because the kit's rule is a
       recommendation for a whole chip.
   * - R15
     - minor
     - Each DC block's top plate has 19.6 fF to the substrate, and each termination's wiring about
       10 fF, none of which the hand estimates held. With the end taps padded as before, S22 at
       typical was 0.6 dB worse (``sparam``, extracted cells, circuits not committed).
     - The first base tap and the last collector tap are padded to 79 fF, the other taps were
       trimmed for the padding cells' own 2 to 3 fF in place of the 5 fF wire estimate (Design
       failures, "Top plates of the DC blocks").
     - ``sparam`` at every corner in the CI run of commit 4f5710d: S22 -12.8, -12.4 and -13.9 dB
       (typical, slow_cold, fast_hot). The least mu above 1 GHz fell from 1.098 to 1.086, at the top
       of the sweep, with the top plate on the line's end.
   * - R16
     - minor
     - The ``model`` bench now takes the extracted padding, so a padding slip no longer makes the
       model and the transistors disagree, and ``collector_padding_width`` could not fail
       ``model_agreement``.
     - The fault is now a slip in the padding cell itself, drawn and netlisted ten times too wide,
       and it must fail ``s21_min``. The cell's own row ``collector_padding_capacitance`` in
       ``core.toml`` holds it to 210 fF within 12 percent.
     - ``signoff run signoff/sage_ladder.toml``, fault ``collector_padding_width``.

Changes after the review
~~~~~~~~~~~~~~~~~~~~~~~~

The top level now holds only the coils, the instances and the pins. The plan's terminations,
m-derived shunt, padding, DC blocks and decoupling are eight leaf cells, each with its own bench
and row. The DC block's loss at 0.5 GHz is 0.13 dB at typical and 0.15 dB at fast_hot, above the
plan's 0.1 dB, and its row holds it to 0.2 dB, which the gain margin takes.

Review of the signed-off macro
------------------------------

The signed-off macro (commit 0931324) was read again on its netlists, benches and waveforms, extracted
cells, one corner a run. Its findings lie outside what the rows judged. Each fix below is covered by
the run named, the CI run of commit f372259 unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 28 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Run that covers it
   * - R17
     - serious
     - vcc ramped from 0 to 2.625 V in 1 us with the reference already on the pin and pd low: the pin
       stands up to 0.90 V above vcc (slow_cold), and the p+ junctions of XMT and XMDS, whose n-wells
       were on vcc, are forward-biased by 0.82, 0.90 and 0.73 V (typical, slow_cold, fast_hot,
       ``power_up`` on the circuits of commit 0931324). XMDB's drain stood above vcc as well.
     - XMT and XMDS sit in an n-well of their own on the pin, XMT's gate is pulled to the pin until
       the bias is released, and XMDB is an nMOS.
     - ``power_up`` at every corner and 2.625 V, row ``power_up_mos_junction`` (every sg13_hv MOS
       junction, at most 0.3 V): 0.017 V at worst.
   * - R18
     - serious
     - In the same ramp a CE device's forward Vbc reaches 0.77, 0.83 and 0.71 V, because the pin
       drives the follower while vb2 and vccs are still low.
     - A comparator in pd_switch releases the bias (vb1 clamp, pass gate, dummy) only once vccs
       stands about 0.15 V above the pin, whose level follows what the cells need. Wake-up waits for
       it, and takes about 20 ns longer.
     - ``power_up``, rows ``power_up_cell_vbc`` (at most 0.45 V, 0.29 V at worst) and
       ``power_up_vce`` (at most 1.5 V, 1.26 V). ``wake``: wake-up in 66.5 and 79 ns at typical
       and slow_cold (45 and 55.5 ns before), row ``wake_time``.
   * - R13
     - minor, open until now
     - While vcc powers up with no reference current the enable logic passed through a high state,
       and vccs rose to 1.34 V at fast_hot (``pd_switch``, ``noiref_vccs_v``).
     - The weak sense inverter's output is coupled to vcc by a 4 x 4 um pMOS, so it starts in the
       missing state.
     - ``pd_switch`` in ``core.toml``, rows ``noref_powerup_vccs`` and ``floating_pd_powerup_vccs``
       (at most 0.1 V): 0.011 to 0.012 V at every corner, against 1.34 V at fast_hot before.
   * - R22
     - serious
     - Found in this work, by ``make power-up-cases``. pd driven to 2.625 V before vcc rises
       forward-biases the drain of the pd pull-up (XMPU, whose n-well is on vcc) by 2.61 V in the
       models at every corner, the same latch-up trigger as R17. The 10 us vcc ramp and the ramp
       with no reference current hold every power-up row (cell forward Vbc 0.42 V at worst, at
       fast_hot, with the 10 us ramp).
     - Not fixed. The pull-up needs a path with no p+ junction on the pin, for example an rppd
       pull-up or a well switched to the higher of vcc and pd. Until then pd must not be driven
       above vcc while vcc is down.
     - ``make power-up-cases`` (outside CI), figures in the README.
   * - R23
     - minor
     - Found in this work. At the -14 dBm tone, the largest input, the CB devices of cell 4 are
       forward-biased by 0.50 V at the collector swing's trough at slow_cold and 2.625 V
       (``stress_sequence``, printed as ``cell_vbc_fwd_max_v``, under no row). The same run on the
       circuits before the bias release gave 0.50 V too. The project's 0.45 V rule is judged with the
       -20 dBm tone and at the operating point.
     - Not fixed. The collector-emitter rule of the specification holds there (1.41 V).
     - ``stress_sequence`` at every corner prints the figure.
   * - R24
     - minor
     - Found in this work, by ``make ratings``. With the reference current 10 percent high (220 uA)
       the cell devices are forward-biased by 0.50 V through wake-up at slow_cold (``wake``,
       ``cell_vbc_fwd_max_v``), and at 240 uA the least Vce at the operating point falls to 0.52 V.
       Every row holds from 160 to 200 uA.
     - Not fixed. The reference current is rated from 160 to 200 uA. More headroom at slow_cold would
       come from the header's drop or the collector termination's.
     - ``make ratings`` (outside CI), doc/ratings.md.
   * - R25
     - minor
     - At the slow process and 85 C, outside the corners, S21 is lowest, and 160 uA with 100 ns pd
       edges misses wake-up. A stiffer supply raises group delay variation.
     - Not fixed, documented.
     - Not run by the project.
   * - R26
     - minor
     - In ``bias_mirror`` the mirror node's nMOS, and the tops of the cascode and the follower, lay
       more than 20 um from a contacted substrate tie, against the kit's latch-up rule LU.b.
     - Fixed by a second row of ties above the MOS devices (Design failures, "Bias mirror beyond
       the reach of its substrate ties").
     - The kit's run_drc.py without density rules, and a KLayout reading of LU.b with contacted
       ties only, on every cell of commit 7818e01 (outside CI): clean. The DRC of ``signoff run
       signoff/core.toml`` in CI passed the cell before the fix and so does not stand for LU.b.
   * - R19
     - serious, small in size
     - ``sparam`` swept ``dec 100`` from 10 MHz, so its last point in the band was 11.749 GHz, and
       ``noise`` swept ``dec 50`` from 1 GHz, so its first was 2.089 GHz. S22 at 11.995 GHz was
       -13.57 dB against -13.9 dB printed, and NF at 2.0 GHz 4.959 dB against 4.94 dB (fast_hot).
     - ``sparam`` adds a sweep of 0.5 to 12 GHz in 62.5 MHz steps, ``noise`` runs from 1 to 13 GHz in
       250 MHz steps, and the measurement refuses a band whose edges are not on its grid. A sweep of
       10 MHz steps at typical (by hand, extracted cells, not kept) gave the same figures within
       0.01 ps of group delay.
     - ``sparam`` and ``noise`` at every corner: S22 -12.74 dB, NF 4.97 dB at worst.
   * - R20
     - serious
     - The top level had no wire load and the coils no capacitance, about 25 fF a line node, and the
       padding had been trimmed without them (S21 10.59 dB and group delay variation 28.4 ps at
       slow_cold in a what-if).
     - A ``cparasitic`` on each top-level net from the placement's wire lengths on TopMetal2, the
       coil model with its oxide capacitance half at each end, and the padding trimmed again to 71,
       176 and 14 fF. The 50 pH cell-ground case is kept as a what-if beside the cascode-base one.
     - Every row at every corner: S21 11.14 dB least, flatness 1.99 dB, group delay variation
       15.1 ps at typical. The what-ifs are in the README.
   * - R21
     - serious
     - CI spent 121 core-minutes, most of it in transients of the extracted macro that saved every
       node (12 GB), and 10 minutes in the stretch compression row.
     - The transients save only the npn13G2 terminals and their measured nets, run at SPICE's default
       reltol of 1e-3, and the stress, sequence and entry runs take 25 ps steps. The quiet transients
       take longer steps, and compression is one run of stepped power. Design failures ("Saving
       fewer nodes did not shorten the transients") gives the profile behind it.
     - ``time bash .ci/run`` on a clean clone: 11 min 30 s and 76.0 core-minutes of user and system
       time for commit f372259 on 8 cores, against 121 core-minutes for commit 0931324.

Changes after the review
~~~~~~~~~~~~~~~~~~~~~~~~

pd_switch gained the bias release and the pin's own well, and grew from 13,961 to 21,402 um2. A
planted slip of the top level's wiring, ``cell_tap_swap``, which puts the third cell's collector on
the second tap, now fails ``model_band_agreement`` at every corner, while every other row still
holds. R14, the macro's MIM area, stays open.
