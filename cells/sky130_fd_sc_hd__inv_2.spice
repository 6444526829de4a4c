* inv_2 with the kit cell's device sizes (two fingers each way)
.subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN2 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMP2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
