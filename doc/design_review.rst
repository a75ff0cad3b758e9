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
     - ``stress`` with iref at zero for its first 50 ns. No device passes 1.5 V while the reference is
       absent, but the CB devices do once the header turns on after it (row ``vce_max``, open).
   * - Power-down entry: vccs falls before the base clamps close, and no base-emitter junction sees more
       than 1 V reverse
     - ``stress`` through power-down entry at 2.625 V prints ``vbe_reverse_max_v`` beside ``vce_max_v``.
       ``pd_switch`` prints ``order_ok``.
   * - Wake-up at slow_cold within 100 ns
     - ``wake`` at slow_cold.
   * - -14 dBm at fast_hot: swing on top of the DC stays under 1.5 V
     - ``stress`` carries a -14 dBm tone throughout at 2.625 V.
   * - CI time within 30 minutes on 8 cores
     - The whole CI run, its time recorded in the README.
