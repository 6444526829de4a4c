* inverter whose pull-down has unequal drain and source areas
.subckt kopath_test__asymmetric A VGND VNB VPB VPWR Y
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1755 as=0.091 pd=1.84 ps=1.84
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
