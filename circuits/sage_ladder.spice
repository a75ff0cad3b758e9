* sage-ladder distributed amplifier
.include coil.spice

.subckt sage_ladder rfin rfout iref vcc pd vss

* power-down switch and bias
XPD pd vcc vccs vb1 vb2 iref irefm vss pd_switch
XBIAS irefm vb1 vb2 vccs vss bias_mirror
XRB1 vb1 vb1f vss rppd w=4u l=1.27u b=0 m=1          ; 100 ohm, keeps the mirror loop's phase margin
XCB1 vb1f vss cap_cmim w=70.40u l=70.40u m=1 ; 30 pF, AC ground of the base termination
XCB2 vb1f vss cap_cmim w=70.40u l=70.40u m=1
XCB3 vb1f vss cap_cmim w=70.40u l=70.40u m=1
XCB4 vb1f vss cap_cmim w=70.40u l=70.40u m=1

* input DC block
XCIN1 rfin b0 cap_cmim w=66.40u l=66.40u m=1 ; 20 pF, 0.1 dB at 0.5 GHz
XCIN2 rfin b0 cap_cmim w=66.40u l=66.40u m=1
XCIN3 rfin b0 cap_cmim w=66.40u l=66.40u m=1

* base line, constant-k T-sections
XLB0 b0 g1 coil l=0.3183n                            ; half section coil
XLB1 g1 g2 coil l=0.6366n                            ; 50 ohm and 25 GHz from the sizing script
XLB2 g2 g3 coil l=0.6366n
XLB3 g3 g4 coil l=0.6366n
XCG1 g1 vss cap_cmim w=8.0u l=8.0u m=1         ; 97 fF, lighter to offset the input DC block's bottom plate
XCG2 g2 vss cap_cmim w=9.42u l=9.42u m=1       ; 135 fF, tap to 255 fF with the drawn cell's 116 fF and 5 fF of wire
XCG3 g3 vss cap_cmim w=9.42u l=9.42u m=1
XCG4 g4 vss cap_cmim w=9.42u l=9.42u m=1

* m-derived half section, m = 0.6
XLB4 g4 gm coil l=0.5093n                            ; last half coil and m L/2
XCGM gm gmx cap_cmim w=7.11u l=7.11u m=1             ; m C/2, 76 fF
XLGM gmx vss coil l=0.3395n                          ; (1 - m^2) L / 2m
XRB gm vb1f vss rppd w=20u l=3.58u b=0 m=1           ; 50 ohm base termination

* gain cells
XG1 g1 c1 vb2 vss gain_cell
XG2 g2 c2 vb2 vss gain_cell
XG3 g3 c3 vb2 vss gain_cell
XG4 g4 c4 vb2 vss gain_cell

* collector line, fed through its termination
XRC vccs d0 vss rppd w=20u l=3.58u b=0 m=1           ; 50 ohm, 47 ohm beside the vb2 feed; 16 mA needs 13 um of width
XLD0 d0 c1 coil l=0.3183n
XLD1 c1 c2 coil l=0.6366n
XLD2 c2 c3 coil l=0.6366n
XLD3 c3 c4 coil l=0.6366n
XLD4 c4 d5 coil l=0.3183n
XCD1 c1 vss cap_cmim w=11.63u l=11.63u m=1     ; 205 fF, tap to 255 fF with the drawn cell's 45 fF and 5 fF of wire
XCD2 c2 vss cap_cmim w=11.63u l=11.63u m=1
XCD3 c3 vss cap_cmim w=11.63u l=11.63u m=1
XCD4 c4 vss cap_cmim w=8.0u l=8.0u m=1         ; 97 fF, lighter to offset the output DC block's bottom plate

* cascode bias feed from the line
* It lifts vb2 with the line whenever the cells' current stops. With vb2's bypass it is a
* low-pass of about 10 MHz, so the line's reverse wave stays off vb2.
XRF d0 vb2 vss rppd w=2u l=5.9u b=0 m=1               ; 800 ohm

* vb2 bypass to vccs
* vb2 rides on vccs through these while vccs ramps at wake-up and entry, because its
* resistive feed cannot slew 10 pF of bypass fast enough. vccs is an AC ground too.
XCV2A vb2 vccs cap_cmim w=51.6u l=51.6u m=1           ; 4 pF, bottom plate on vccs
XCV2B vb2 vccs cap_cmim w=51.6u l=51.6u m=1

* output loss above the band
* The cascode's output conductance turns negative toward 60 GHz, where the port sees only
* the half coil and the DC block. This series RC takes 4 mS there and 0.5 mS at 12 GHz.
XRO d5 output_loss vss rppd w=2u l=0.9u b=0 m=1       ; 150 ohm
XCO output_loss vss cap_cmim w=4.08u l=4.08u m=1     ; 25 fF

* output DC block
XCOUT1 d5 rfout cap_cmim w=66.40u l=66.40u m=1 ; 20 pF
XCOUT2 d5 rfout cap_cmim w=66.40u l=66.40u m=1
XCOUT3 d5 rfout cap_cmim w=66.40u l=66.40u m=1

* decoupling
XCS1 vccs vss cap_cmim w=71.28u l=71.28u m=1 ; 100 pF, AC ground of the collector termination
XCS2 vccs vss cap_cmim w=71.28u l=71.28u m=1
XCS3 vccs vss cap_cmim w=71.28u l=71.28u m=1
XCS4 vccs vss cap_cmim w=71.28u l=71.28u m=1
XCS5 vccs vss cap_cmim w=71.28u l=71.28u m=1
XCS6 vccs vss cap_cmim w=71.28u l=71.28u m=1
XCS7 vccs vss cap_cmim w=71.28u l=71.28u m=1
XCS8 vccs vss cap_cmim w=71.28u l=71.28u m=1
XCS9 vccs vss cap_cmim w=71.28u l=71.28u m=1
XCS10 vccs vss cap_cmim w=71.28u l=71.28u m=1
XCS11 vccs vss cap_cmim w=71.28u l=71.28u m=1
XCS12 vccs vss cap_cmim w=71.28u l=71.28u m=1
XCS13 vccs vss cap_cmim w=71.28u l=71.28u m=1
XCV1 vcc vss cap_cmim w=66.40u l=66.40u m=1 ; 20 pF on the pin side of the header
XCV2 vcc vss cap_cmim w=66.40u l=66.40u m=1
XCV3 vcc vss cap_cmim w=66.40u l=66.40u m=1

* estimated wire loads
XW1 g1 vss cparasitic c=5f
XW2 g2 vss cparasitic c=5f
XW3 g3 vss cparasitic c=5f
XW4 g4 vss cparasitic c=5f
XW5 c1 vss cparasitic c=5f
XW6 c2 vss cparasitic c=5f
XW7 c3 vss cparasitic c=5f
XW8 c4 vss cparasitic c=5f
XW9 vb2 vss cparasitic c=20f
XW10 vb1f vss cparasitic c=10f

* MIM bottom plates to substrate
* Metal5 at 7.1 aF/um2 and 27.5 aF/um of edge, from the kit's extraction rules; the
* shunt MIMs have theirs on vss.
XBP1 b0 vss cparasitic c=116f                         ; input DC block
XBP2 rfout vss cparasitic c=116f                      ; output DC block
XBP3 gmx vss cparasitic c=1.2f                        ; m-derived shunt
.ends sage_ladder
