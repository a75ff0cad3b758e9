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
XLB0 b0 g1 vss coil l=0.3183n c=16.14f          ; half section coil
XLB1 g1 g2 vss coil l=0.6366n c=26.55f          ; 50 ohm and 25 GHz from the sizing script
XLB2 g2 g3 vss coil l=0.6366n c=26.55f
XLB3 g3 g4 vss coil l=0.6366n c=26.55f
XPG1 g1 vss end_padding
XPG2 g2 vss base_padding
XPG3 g3 vss base_padding
XPG4 g4 vss base_padding

* m-derived half section and termination, m = 0.6
XLB4 g4 gm vss coil l=0.5093n c=22.52f          ; last half coil and m L/2
XLGM gmx vss vss coil l=0.3395n c=16.88f        ; (1 - m^2) L / 2m
XBT gm gmx vb1 vss base_termination

* gain cells
XG1 g1 c1 vb2 vss gain_cell
XG2 g2 c2 vb2 vss gain_cell
XG3 g3 c3 vb2 vss gain_cell
XG4 g4 c4 vb2 vss gain_cell

* collector line, fed through its termination
XCT vccs d0 vb2 vss collector_termination
XLD0 d0 c1 vss coil l=0.3183n c=16.14f
XLD1 c1 c2 vss coil l=0.6366n c=26.55f
XLD2 c2 c3 vss coil l=0.6366n c=26.55f
XLD3 c3 c4 vss coil l=0.6366n c=26.55f
XLD4 c4 d5 vss coil l=0.3183n c=16.14f
XPC1 c1 vss collector_padding
XPC2 c2 vss collector_padding
XPC3 c3 vss collector_padding
XPC4 c4 vss end_padding

* output
XLOSS d5 vss output_loss
XOUT d5 rfout vss dc_block

* wire loads
* TopMetal2 5 um wide over substrate (78.5 aF/um) and over the cells (154.3 aF/um), nominal figures
* of the kit's Magic extraction rules, with the lengths of the placement (make placement-png).
XWB0 b0 vss cparasitic c=1.25f
XWG1 g1 vss cparasitic c=12.51f
XWG2 g2 vss cparasitic c=12.98f
XWG3 g3 vss cparasitic c=12.98f
XWG4 g4 vss cparasitic c=12.57f
XWGM gm vss cparasitic c=25.16f
XWGMX gmx vss cparasitic c=7.21f
XWD0 d0 vss cparasitic c=13.10f
XWC1 c1 vss cparasitic c=10.28f
XWC2 c2 vss cparasitic c=10.93f
XWC3 c3 vss cparasitic c=10.93f
XWC4 c4 vss cparasitic c=10.88f
XWD5 d5 vss cparasitic c=3.12f
XWVB2 vb2 vss cparasitic c=182.19f
XWVB1 vb1 vss cparasitic c=102.58f
XWIREFM irefm vss cparasitic c=57.67f
XWVCCS vccs vss cparasitic c=42.34f
.ends sage_ladder
