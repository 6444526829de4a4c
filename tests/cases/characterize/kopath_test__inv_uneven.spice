* inverter with pull-down fingers of unequal width, one drawn each way round
.subckt kopath_test__inv_uneven A VGND VNB VPB VPWR Y
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
