* o21ai_2 with the kit cell's device sizes (two fingers a device)
* pull-down: B1 above A1 parallel A2; pull-up: A1 above A2, parallel to B1
.subckt sky130_fd_sc_hd__o21ai_2 A1 A2 B1 VGND VNB VPB VPWR Y
XMNB1 Y B1 pd VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB2 pd B1 Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNA11 pd A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNA12 VGND A1 pd VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNA21 pd A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNA22 VGND A2 pd VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPA11 pu A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMPA12 VPWR A1 pu VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMPA21 Y A2 pu VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMPA22 pu A2 Y VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMPB1 Y B1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMPB2 VPWR B1 Y VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
