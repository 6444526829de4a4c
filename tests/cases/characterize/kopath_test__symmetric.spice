* inverter with drain and source geometry given on both ends
.subckt kopath_test__symmetric A VGND VNB VPB VPWR Y
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.169 as=0.169 pd=1.82 ps=1.82 nrd=0.2 nrs=0.2
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.26 as=0.26
.ends
