* nand3_1 with the kit cell's device sizes (A nearest the output)
.subckt sky130_fd_sc_hd__nand3_1 A B C VGND VNB VPB VPWR Y
XMNA Y A mid_ab VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB mid_ab B mid_bc VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNC mid_bc C VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPA VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMPB Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMPC VPWR C Y VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
