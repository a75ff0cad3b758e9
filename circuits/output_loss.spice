* Output loss above the band
.subckt output_loss d5 vss

* series RC at the collector line's end
* The cascode's output conductance turns negative toward 60 GHz, where the port sees only
* the half coil and the DC block. This takes 4 mS there and 0.5 mS at 12 GHz.
XRO d5 middle vss rppd w=2u l=0.9u b=0 m=1      ; 150 ohm
XCO middle vss cap_cmim w=4.08u l=4.08u m=1     ; 25 fF
.ends output_loss
