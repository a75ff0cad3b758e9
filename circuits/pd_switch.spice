* power-down switch
.subckt pd_switch pd vcc vccs vb1 vb2 iref irefm vss

* pd input buffer
XMPU pd vss vcc vcc sg13_hv_pmos w=0.3u l=1u ng=1 m=1               ; about 20 uA while pd is driven low, lifts a 1 pF open pad in about 60 ns
XMN1 pd_inverted pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1           ; small logic, 2:1 for a mid-rail trip
XMP1 pd_inverted pd vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XMN2 pd_buffered pd_inverted vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMP2 pd_buffered pd_inverted vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 m=1

* reference current sense
* The first inverter trips near 1.25 V, under the pin's active level of 1.66 to 2.02 V.
* A late reference current charges the pin into the dummy load, so the pin is near its
* level by the time the enable rises.
* The second stage lets the enable rise only after the pin has settled, and falls at once.
XMNS iref_low iref vss vss sg13_hv_nmos w=0.3u l=10u ng=1 m=1        ; weak against the pMOS for a 1.25 V trip
XMPS iref_low iref vcc vcc sg13_hv_pmos w=1u l=10u ng=1 m=1          ; off with the pin at its level
XMNO iref_ok_slow iref_low vss vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1  ; drops the enable fast when the current is lost
XMPO iref_ok_slow iref_low vcc vcc sg13_hv_pmos w=0.3u l=10u ng=1 m=1  ; a few uA into the cap below
XCO iref_ok_slow vss cap_cmim w=8u l=8u m=1                          ; 97 fF, about 60 ns for the pin to settle first
XMNM iref_missing iref_ok_slow vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMPM iref_missing iref_ok_slow vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XMNK iref vcc vss vss sg13_hv_nmos w=0.3u l=20u ng=1 m=1            ; about 2.5 uA pin pull-down, 1.3 percent of iref

* enable logic
XMNA enable_raw pd_buffered vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1    ; nor of pd and a missing iref, pMOS doubled for the stack
XMNB enable_raw iref_missing vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMPA nor_middle pd_buffered vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 m=1
XMPB enable_raw iref_missing nor_middle vcc sg13_hv_pmos w=4u l=0.45u ng=1 m=1
XMN3 disable enable_raw vss vss sg13_hv_nmos w=4u l=0.45u ng=1 m=1
XMP3 disable enable_raw vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 m=1
XMN4 enable disable vss vss sg13_hv_nmos w=4u l=0.45u ng=1 m=1       ; drives the header driver and switch gates
XMP4 enable disable vcc vcc sg13_hv_pmos w=8u l=0.45u ng=1 m=1

* header gate driver
* A fast kick takes the header gate down to the header threshold, sensed by a
* one-finger replica, and a weak pull-down then ramps vccs. The ramp limits inrush
* through the supply grid and lets vb1 and vb2 rise with vccs, so no cascode device
* stands at full vccs with its cell off. The pull-up is strong so the header opens
* first at entry.
XMPD header_gate enable vcc vcc sg13_hv_pmos w=40u l=0.45u ng=4 m=1      ; opens the header in about 2 ns
XMND header_gate enable vss vss sg13_hv_nmos w=1u l=8u ng=1 m=1          ; sets the vccs ramp, slow enough for vb1 to follow
XMK1 header_gate kick_gate kick_middle vss sg13_hv_nmos w=4u l=0.45u ng=1 m=1 ; about 1 mA, gate to threshold in a few ns
XMK2 kick_middle enable vss vss sg13_hv_nmos w=4u l=0.45u ng=1 m=1
XMR header_sense header_gate vcc vcc sg13_hv_pmos w=20u l=0.45u ng=1 m=1  ; one header finger, header current over 180
XMRS header_sense vcc vss vss sg13_hv_nmos w=0.4u l=20u ng=1 m=1        ; 3.3 uA trip, about 0.6 mA in the header
XMNI kick_gate header_sense vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1   ; small logic
XMPI kick_gate header_sense vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 m=1

* full turn-on once vb1 is up
* The ramp's pull-down is weak, so the header is closed fully once vb1 is within about
* 60 mV of its level. Before that the follower is starved by the low vccs and cannot
* charge the bypass. The nMOS sensing vb1 tracks the cells' Vbe over the corners.
XMBS bias_low vb1 vss vss sg13_hv_nmos w=16u l=2u ng=1 m=1            ; 20 uA at vb1 50 to 70 mV under its level
XMBL bias_low vss vcc vcc sg13_hv_pmos w=3.8u l=10u ng=1 m=1            ; 20 uA, the same at every corner
XMNW full_on bias_low vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1        ; nor of a low vb1 and the disable
XMNX full_on disable vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMPW full_on_middle bias_low vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XMPX full_on disable full_on_middle vcc sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XMNL header_gate full_on vss vss sg13_hv_nmos w=4u l=0.45u ng=1 m=1  ; header fully on, 35 mV at 18 mA

* supply header
XMH vccs header_gate vcc vcc sg13_hv_pmos w=3600u l=0.45u ng=180 m=1  ; 2 ohm at slow_cold, about 40 mV at 18 mA

* vccs pull-down after the header is off
XMNH header_on header_gate vss vss sg13_hv_nmos w=1u l=2u ng=1 m=1   ; weak so the trip point sits near the header threshold
XMPH header_on header_gate vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 m=1
XMNE pulldown_gate enable vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1    ; small nor, pMOS doubled for the stack
XMNF pulldown_gate header_on vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMPE pulldown_middle enable vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XMPF pulldown_gate header_on pulldown_middle vcc sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XMPULL vccs pulldown_gate vss vss sg13_hv_nmos w=40u l=0.45u ng=4 m=1 ; vccs below 0.1 V about 20 ns after pd rises

* base clamps after vccs is down
* The vccs input has a strong nMOS against a long pMOS, so the clamp gate stays low
* until vccs is below the nMOS threshold and then rises slowly.
XMNG clamp_gate enable vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1       ; releases the clamps at once on wake-up
XMNV clamp_gate vccs vss vss sg13_hv_nmos w=4u l=0.45u ng=1 m=1          ; holds the gate low down to its threshold
XMPG clamp_middle enable vcc vcc sg13_hv_pmos w=0.5u l=5u ng=1 m=1       ; clamp gate past 0.5 V about 8 ns after vccs is below 0.3 V
XMPV clamp_gate vccs clamp_middle vcc sg13_hv_pmos w=0.5u l=5u ng=1 m=1
XMC1 vb1 clamp_gate vss vss sg13_hv_nmos w=10u l=0.45u ng=2 m=1          ; empties 30 pF behind 100 ohm within a few hundred ns
XMC2 vb2 clamp_gate vss vss sg13_hv_nmos w=10u l=0.45u ng=2 m=1

* reference pass gate
* The mirror keeps its reference until vccs is down, because the follower sees vccs
* less vb1 once its current stops. So the pass gate follows the clamps, not the enable.
XMT irefm clamp_gate iref vcc sg13_hv_pmos w=100u l=0.45u ng=10 m=1   ; 200 uA with 25 to 40 mV drop at the pin level
XMIG irefm clamp_gate vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1      ; holds the mirror input at ground while off

* dummy load for the pin while off
* The dummy also stays on the pin through wake-up until vb1 is within about 0.1 V of
* its level. The mirror's reference device is off until then, so the pin would
* otherwise charge well past its level and overdrive the cells for a hundred
* nanoseconds. It lets go before the full turn-on, because the mirror cannot bring
* vb1 to its level while the dummy shares the reference current.
XMBT vb1_low vb1 vss vss sg13_hv_nmos w=16u l=2u ng=1 m=1             ; as the full turn-on sense, tripping lower
XMBU vb1_low vss vcc vcc sg13_hv_pmos w=2.6u l=10u ng=1 m=1             ; 13 uA
XMNC dummy_off clamp_gate vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1       ; nor of the clamps and a low vb1
XMNQ dummy_off vb1_low vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMPC dummy_off_middle clamp_gate vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 m=1
XMPQ dummy_off vb1_low dummy_off_middle vcc sg13_hv_pmos w=4u l=0.45u ng=1 m=1
XMDS dummy_top dummy_off iref vcc sg13_hv_pmos w=20u l=0.45u ng=2 m=1   ; 0.1 V drop at 200 uA
* Keep about 1 uA in the stack and short its npn while the dummy is off. The operating
* point search failed on that npn when it was left to float.
XMDB dummy_top clamp_gate vcc vcc sg13_hv_pmos w=0.3u l=20u ng=1 m=1
XMDD dummy_top dummy_top dummy_middle vss sg13_hv_nmos w=80u l=0.45u ng=8 m=1 ; follower fingers at half its density, with XMDS the pin sits just under its level
XQD2 dummy_middle dummy_middle vss vss npn13G2 Nx=1                ; one Vbe, as vb1
XMDZ dummy_middle dummy_off vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1

.ends pd_switch
