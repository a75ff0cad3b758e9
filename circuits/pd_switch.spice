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
XMNS iref_low iref vss vss sg13_hv_nmos w=0.3u l=10u ng=1 m=1        ; weak against the pMOS for a 1.25 V trip
XMPS iref_low iref vcc vcc sg13_hv_pmos w=1u l=10u ng=1 m=1          ; off with the pin at its level
XMNO iref_ok iref_low vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMPO iref_ok iref_low vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XMNM iref_missing iref_ok vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMPM iref_missing iref_ok vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XMNK iref vcc vss vss sg13_hv_nmos w=0.3u l=20u ng=1 m=1            ; about 2.5 uA pin pull-down, 1.3 percent of iref
* The weak XMPS lets iref_low lag a rising vcc, which would read as a reference present and
* turn the header on for a moment. Coupling iref_low to vcc keeps the missing state until the
* sense has settled.
XMCI vcc iref_low vcc vcc sg13_hv_pmos w=4u l=4u ng=1 m=1           ; about 80 fF, four times the node's own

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
* The header gate charges through XRG, so vccs ramps over about 10 ns at wake-up and vb2
* keeps up with it. At entry the header stays on until vb1 is clamped and the cells are
* off, and vccs then falls with the bases already down.
XMPD header_drive enable vcc vcc sg13_hv_pmos w=8u l=0.45u ng=1 m=1
XMND header_drive enable vss vss sg13_hv_nmos w=4u l=0.45u ng=1 m=1
XRG header_drive header_gate vss rppd w=1u l=22.8u b=0 m=1      ; 6 kohm against the header's gate

* supply header
XMH vccs header_gate vcc vcc sg13_hv_pmos w=3600u l=0.45u ng=180 m=1  ; 2 ohm at slow_cold, about 40 mV at 18 mA

* vccs pull-down after the header is off
XMNH header_on header_gate vss vss sg13_hv_nmos w=1u l=2u ng=1 m=1   ; weak so the trip point sits near the header threshold
XMPH header_on header_gate vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 m=1
XMNE pulldown_gate enable vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1    ; small nor, pMOS doubled for the stack
XMNF pulldown_gate header_on vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMPE pulldown_middle enable vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XMPF pulldown_gate header_on pulldown_middle vcc sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XMPULL vccs pulldown_gate vss vss sg13_hv_nmos w=40u l=0.45u ng=4 m=1 ; empties the vccs bypass once the header is off

* cascode base clamp after vccs is down
* The vccs input has a strong nMOS against a long pMOS, so the clamp gate stays low
* until vccs is below the nMOS threshold and then rises slowly.
XMNG clamp_gate enable vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1       ; releases the clamp at once on wake-up
XMNV clamp_gate vccs vss vss sg13_hv_nmos w=4u l=0.45u ng=1 m=1          ; holds the gate low down to its threshold
XMPG clamp_middle enable vcc vcc sg13_hv_pmos w=0.5u l=5u ng=1 m=1
XMPV clamp_gate vccs clamp_middle vcc sg13_hv_pmos w=0.5u l=5u ng=1 m=1
XMC2 vb2 clamp_gate vss vss sg13_hv_nmos w=10u l=0.45u ng=2 m=1

* bias release once vccs is up
* While vcc itself ramps up, the header follows it, and cells running at their full current
* from a low vccs saturate (forward Vbc 0.45 V below about 1.7, 1.9 and 2.1 V of vccs at
* fast_hot, typical and slow_cold). The pin stands at about 1.6, 1.8 and 2.0 V on the dummy,
* so the cells are held off until vccs is above the pin. The pin only drives gates here.
XMNU vccs vccs compare_tail vss sg13_hv_nmos w=8u l=3u ng=1 m=1       ; vccs side of the comparison
XMNP vccs_up iref compare_tail vss sg13_hv_nmos w=16u l=2u ng=1 m=1     ; three times the strength of XMNU, so vccs passes the pin by about 0.15 V first
XMNT compare_tail iref vss vss sg13_hv_nmos w=1.2u l=4u ng=1 m=1       ; about 20 uA, set by the pin so that it works from the lowest vcc
XMPR vccs_up disable vcc vcc sg13_hv_pmos w=1.2u l=4u ng=1 m=1         ; about half the tail, off in power-down, lifts vccs_up within a few ns at wake-up
XMPY compare_tail hold vcc vcc sg13_hv_pmos w=2u l=4u ng=1 m=1       ; hysteresis once released, so the cells' own drop on vccs cannot toggle it
XMNX hold enable hold_middle vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1     ; nand of the enable and vccs up, nMOS doubled for the stack
XMNY hold_middle vccs_up vss vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XMPX hold enable vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XMPZ hold vccs_up vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XMNL release hold vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMPL release hold vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 m=1

* reference pass gate and vb1 clamp
* Both act as soon as pd rises, so the follower lets go of vb1 and the cells turn off
* before the header does. The pass gate and the dummy's switch have their n-wells on the pin,
* which stands above vcc while vcc ramps up, and the pass gate's gate is pulled to the pin
* until the bias is released, so it stays off with vcc still down.
XMTU pass_gate release iref iref sg13_hv_pmos w=2u l=0.45u ng=1 m=1  ; off once vcc is above the pin, so it draws nothing while active
XMTD pass_gate release vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMT irefm pass_gate iref iref sg13_hv_pmos w=100u l=0.45u ng=10 m=1  ; 200 uA with 25 to 40 mV drop at the pin level
XMIG irefm hold vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1         ; holds the follower's gate at ground while off
XMC1 vb1 hold vss vss sg13_hv_nmos w=10u l=0.45u ng=2 m=1           ; empties 120 pF behind 100 ohm in a few tens of ns

* dummy load for the pin while off
* The dummy also stays on the pin through wake-up until vb1 is within about 0.1 V of
* its level. The mirror's reference device is off until then, so the pin would
* otherwise charge past its level and overdrive the cells for about a hundred
* nanoseconds.
XMBT vb1_low vb1 vss vss sg13_hv_nmos w=16u l=2u ng=1 m=1             ; tracks the cells' Vbe over the corners
XMBU vb1_low vss vcc vcc sg13_hv_pmos w=2.6u l=10u ng=1 m=1             ; 13 uA
XMNC dummy_off hold vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1          ; nor of the hold and a low vb1
XMNQ dummy_off vb1_low vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMPC dummy_off_middle hold vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 m=1
XMPQ dummy_off vb1_low dummy_off_middle vcc sg13_hv_pmos w=4u l=0.45u ng=1 m=1
XMDS dummy_top dummy_off iref iref sg13_hv_pmos w=20u l=0.45u ng=2 m=1  ; 0.1 V drop at 200 uA
* Keep about 1 uA in the stack and short its npn while the dummy is off. The operating
* point search failed on that npn when it was left to float. The feed is an nMOS, because
* dummy_top stands above vcc while vcc ramps up.
XMDB vcc dummy_off dummy_top vss sg13_hv_nmos w=0.3u l=20u ng=1 m=1
XMDD dummy_top dummy_top dummy_middle vss sg13_hv_nmos w=80u l=0.45u ng=8 m=1 ; follower fingers at half its density, with XMDS the pin sits just under its level
XQD2 dummy_middle dummy_middle vss vss npn13G2 Nx=1                ; one Vbe, as vb1
XMDZ dummy_middle dummy_off vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1

.ends pd_switch
