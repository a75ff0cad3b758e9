* macro's bias and DC paths around the cell under test
* The cell under test sits on the last tap (the least headroom), and the other three cells load
* the shared base and collector paths as in the macro, so the mirror sets the macro's own current.
* Chokes and blocks take the cell's base and collector out to the AC ports.
.subckt macro_bias b c iref vcc pd vss
XPD pd vcc vccs vb1 vb2 iref irefm vss pd_switch
XBIAS irefm vb1 vb2 vccs vss bias_mirror

* base line at DC
XBT gm gmx vb1 vss base_termination
XLGM gmx vss vss coil l=0.3395n c=16.88f
XLB4 g4 gm vss coil l=0.5093n c=22.52f
XLB3 g3 g4 vss coil l=0.6366n c=26.55f
XLB2 g2 g3 vss coil l=0.6366n c=26.55f
XLB1 g1 g2 vss coil l=0.6366n c=26.55f

* collector line at DC
XCT vccs d0 vb2 vss collector_termination
XLD0 d0 c1 vss coil l=0.3183n c=16.14f
XLD1 c1 c2 vss coil l=0.6366n c=26.55f
XLD2 c2 c3 vss coil l=0.6366n c=26.55f
XLD3 c3 c4 vss coil l=0.6366n c=26.55f

* neighbouring cells
XG1 g1 c1 vb2 vss gain_cell
XG2 g2 c2 vb2 vss gain_cell
XG3 g3 c3 vb2 vss gain_cell

* cell under test
Vbsense g4 base_feed 0
Lbase base_feed b 1
Vsense c4 collector_feed 0
Lcollector collector_feed c 1
XG4 b c vb2 vss gain_cell
.ends macro_bias
