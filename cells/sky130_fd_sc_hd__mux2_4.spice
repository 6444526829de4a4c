* mux2_4 with the kit cell's device sizes
* a_27 = !S; a_396 = !X from two stacks a side, A0 under !S and A1 under S;
* X from a four-finger inverter a side
.subckt sky130_fd_sc_hd__mux2_4 A0 A1 S VGND VNB VPB VPWR X
XMNS a_27 S VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPS a_27 S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMNA0 a_206 A0 a_396 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNSB VGND a_27 a_206 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNA1 a_396 A1 a_490 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNSA a_490 S VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPSA a_314 S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMPA0 a_314 A0 a_396 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMPSB VPWR a_27 a_204 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMPA1 a_396 A1 a_204 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMNX1 X a_396 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNX2 VGND a_396 X VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNX3 X a_396 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNX4 VGND a_396 X VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPX1 X a_396 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMPX2 X a_396 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMPX3 VPWR a_396 X VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMPX4 VPWR a_396 X VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
