* sage-ladder distributed amplifier
.include coil.spice

.subckt sage_ladder rfin rfout iref vcc pd vss

* power-down switch and bias
XPD pd vcc vccs vb1 vb2 iref irefm vss pd_switch
XBIAS irefm vb1 vb2 vccs vss bias_mirror
XDEC vcc vccs vss supply_decoupling

* input DC block
XIN rfin b0 vss dc_block

* base line, constant-k T-sections
XLB0 b0 g1 coil l=0.3183n                            ; half section coil
XLB1 g1 g2 coil l=0.6366n                            ; 50 ohm and 25 GHz from the sizing script
XLB2 g2 g3 coil l=0.6366n
XLB3 g3 g4 coil l=0.6366n
XPG1 g1 vss end_padding
XPG2 g2 vss base_padding
XPG3 g3 vss base_padding
XPG4 g4 vss base_padding

* m-derived half section and termination, m = 0.6
XLB4 g4 gm coil l=0.5093n                            ; last half coil and m L/2
XLGM gmx vss coil l=0.3395n                          ; (1 - m^2) L / 2m
XBT gm gmx vb1 vss base_termination

* gain cells
XG1 g1 c1 vb2 vss gain_cell
XG2 g2 c2 vb2 vss gain_cell
XG3 g3 c3 vb2 vss gain_cell
XG4 g4 c4 vb2 vss gain_cell

* collector line, fed through its termination
XCT vccs d0 vb2 vss collector_termination
XLD0 d0 c1 coil l=0.3183n
XLD1 c1 c2 coil l=0.6366n
XLD2 c2 c3 coil l=0.6366n
XLD3 c3 c4 coil l=0.6366n
XLD4 c4 d5 coil l=0.3183n
XPC1 c1 vss collector_padding
XPC2 c2 vss collector_padding
XPC3 c3 vss collector_padding
XPC4 c4 vss end_padding

* output
XLOSS d5 vss output_loss
XOUT d5 rfout vss dc_block
.ends sage_ladder
