* ebufn_2 with the kit cell's device sizes
* a_27 = !A and a_214 = !TE_B from one inverter each; Z from a stacked inverter on a_27,
* enabled by TE_B on the upper pair (through a_320) and by a_214 on the lower pair (through a_392);
* two fingers a device of the output stack
.subckt sky130_fd_sc_hd__ebufn_2 A TE_B VGND VNB VPB VPWR Z
XMNA a_27 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPA a_27 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMNT VGND TE_B a_214 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPT VPWR TE_B a_214 VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMPE1 VPWR TE_B a_320 VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
XMPE2 a_320 TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
XMPZ1 Z a_27 a_320 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMPZ2 a_320 a_27 Z VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMNZ1 a_392 a_27 Z VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNZ2 Z a_27 a_392 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNE1 VGND a_214 a_392 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNE2 a_392 a_214 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
