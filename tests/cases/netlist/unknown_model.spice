* inverter with a device model that is not a sky130 MOSFET
.subckt bad_inv A VGND VNB VPB VPWR Y
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1 Y A VPWR VPB nokit_pfet w=1.0 l=0.15
.ends
