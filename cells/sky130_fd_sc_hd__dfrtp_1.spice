* dfrtp_1 with the kit cell's device sizes
* a_27 = !CLK and a_193 = CLK from two inverters; the master latch a_543 takes a_448 = !D through the
* gate on a_27 and a_193 and keeps it through the clocked NAND of a_761 and RESET_B; the slave latch
* a_1108 takes a_761 = !a_543 while CLK is high and keeps it through the clocked inverter on a_1283;
* a_1283 = !(a_1108 & RESET_B) and Q = !a_1283
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
XMNC a_27 CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPC a_27 CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMNK VGND a_27 a_193 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPK VPWR a_27 a_193 VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMND VGND D a_448 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPD VPWR D a_448 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNM a_448 a_27 a_543 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMPM a_448 a_193 a_543 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPI VPWR a_543 a_761 VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMNI VGND a_543 a_761 VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMPF1 a_543 a_27 a_651 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPF2 a_651 a_761 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPR1 VPWR RESET_B a_651 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNF1 a_543 a_193 a_639 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMNF2 a_639 a_761 a_805 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNR1 a_805 RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNS a_761 a_193 a_1108 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMPS a_761 a_27 a_1108 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPG1 a_1108 a_193 a_1270 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPG2 a_1270 a_1283 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNG1 a_1108 a_27 a_1217 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMNG2 a_1217 a_1283 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPN a_1283 a_1108 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPR2 VPWR RESET_B a_1283 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNN a_1462 a_1108 a_1283 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNR2 VGND RESET_B a_1462 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNQ VGND a_1283 Q VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPQ VPWR a_1283 Q VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
