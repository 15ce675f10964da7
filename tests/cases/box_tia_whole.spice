* box_tia, written by quickreceiver from its layout description
.subckt box_tia IN FB OUT VDD VSS
XRf_0 FB Rf_1 VSS sky130_fd_pr__res_high_po_1p41 l=1.615
XRf_1 Rf_1 X VSS sky130_fd_pr__res_high_po_1p41 l=1.615
XMdn_0 X X VSS VSS sky130_fd_pr__nfet_01v8 ad=0.35 pd=2.78 as=0.35 ps=2.78 w=2.5 l=0.15
XMdn_1 X X VSS VSS sky130_fd_pr__nfet_01v8 ad=0.35 pd=2.78 as=0.35 ps=2.78 w=2.5 l=0.15
XMa_0 X IN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
XMa_1 X IN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
XMa_2 X IN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
XMa_3 X IN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
XMa_4 X IN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
XMa_5 X IN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
XMb_0 X IN VDD VDD sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
XMb_1 X IN VDD VDD sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
XMb_2 X IN VDD VDD sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
XMb_3 X IN VDD VDD sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
XMb_4 X IN VDD VDD sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
XMb_5 X IN VDD VDD sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
XMb_6 X IN VDD VDD sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
XMb_7 X IN VDD VDD sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
XMb_8 X IN VDD VDD sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
XMb_9 X IN VDD VDD sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
XMb_10 X IN VDD VDD sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
XMb_11 X IN VDD VDD sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
XMdp_0 X X VDD VDD sky130_fd_pr__pfet_01v8 ad=0.35 pd=2.78 as=0.35 ps=2.78 w=2.5 l=0.15
XMdp_1 X X VDD VDD sky130_fd_pr__pfet_01v8 ad=0.35 pd=2.78 as=0.35 ps=2.78 w=2.5 l=0.15
XMdp_2 X X VDD VDD sky130_fd_pr__pfet_01v8 ad=0.35 pd=2.78 as=0.35 ps=2.78 w=2.5 l=0.15
XMdp_3 X X VDD VDD sky130_fd_pr__pfet_01v8 ad=0.35 pd=2.78 as=0.35 ps=2.78 w=2.5 l=0.15
XMdp_4 X X VDD VDD sky130_fd_pr__pfet_01v8 ad=0.35 pd=2.78 as=0.35 ps=2.78 w=2.5 l=0.15
XMdp_5 X X VDD VDD sky130_fd_pr__pfet_01v8 ad=0.35 pd=2.78 as=0.35 ps=2.78 w=2.5 l=0.15
XMc_0 OUT X VDD VDD sky130_fd_pr__pfet_01v8 ad=0.35 pd=2.78 as=0.35 ps=2.78 w=2.5 l=0.15
XMc_1 OUT X VDD VDD sky130_fd_pr__pfet_01v8 ad=0.35 pd=2.78 as=0.35 ps=2.78 w=2.5 l=0.15
XMc_2 OUT X VDD VDD sky130_fd_pr__pfet_01v8 ad=0.35 pd=2.78 as=0.35 ps=2.78 w=2.5 l=0.15
XMc_3 OUT X VDD VDD sky130_fd_pr__pfet_01v8 ad=0.35 pd=2.78 as=0.35 ps=2.78 w=2.5 l=0.15
XMc_4 OUT X VDD VDD sky130_fd_pr__pfet_01v8 ad=0.35 pd=2.78 as=0.35 ps=2.78 w=2.5 l=0.15
XMc_5 OUT X VDD VDD sky130_fd_pr__pfet_01v8 ad=0.35 pd=2.78 as=0.35 ps=2.78 w=2.5 l=0.15
XMc_6 OUT X VDD VDD sky130_fd_pr__pfet_01v8 ad=0.35 pd=2.78 as=0.35 ps=2.78 w=2.5 l=0.15
XMc_7 OUT X VDD VDD sky130_fd_pr__pfet_01v8 ad=0.35 pd=2.78 as=0.35 ps=2.78 w=2.5 l=0.15
XMc_8 OUT X VDD VDD sky130_fd_pr__pfet_01v8 ad=0.35 pd=2.78 as=0.35 ps=2.78 w=2.5 l=0.15
XMc_9 OUT X VDD VDD sky130_fd_pr__pfet_01v8 ad=0.35 pd=2.78 as=0.35 ps=2.78 w=2.5 l=0.15
XMc_10 OUT X VDD VDD sky130_fd_pr__pfet_01v8 ad=0.35 pd=2.78 as=0.35 ps=2.78 w=2.5 l=0.15
XMc_11 OUT X VDD VDD sky130_fd_pr__pfet_01v8 ad=0.35 pd=2.78 as=0.35 ps=2.78 w=2.5 l=0.15
XMc_12 OUT X VDD VDD sky130_fd_pr__pfet_01v8 ad=0.35 pd=2.78 as=0.35 ps=2.78 w=2.5 l=0.15
XMc_13 OUT X VDD VDD sky130_fd_pr__pfet_01v8 ad=0.35 pd=2.78 as=0.35 ps=2.78 w=2.5 l=0.15
XMc_14 OUT X VDD VDD sky130_fd_pr__pfet_01v8 ad=0.35 pd=2.78 as=0.35 ps=2.78 w=2.5 l=0.15
XMc_15 OUT X VDD VDD sky130_fd_pr__pfet_01v8 ad=0.35 pd=2.78 as=0.35 ps=2.78 w=2.5 l=0.15
XM1_0 OUT G1 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.35 pd=2.78 as=0.35 ps=2.78 w=2.5 l=0.15
XM1_1 OUT G1 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.35 pd=2.78 as=0.35 ps=2.78 w=2.5 l=0.15
XM1_2 OUT G1 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.35 pd=2.78 as=0.35 ps=2.78 w=2.5 l=0.15
XM1_3 OUT G1 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.35 pd=2.78 as=0.35 ps=2.78 w=2.5 l=0.15
XM1_4 OUT G1 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.35 pd=2.78 as=0.35 ps=2.78 w=2.5 l=0.15
XM1_5 OUT G1 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.35 pd=2.78 as=0.35 ps=2.78 w=2.5 l=0.15
XRg_0 OUT Rg_1 VSS sky130_fd_pr__res_high_po_1p41 l=4.87
XRg_1 Rg_1 G1 VSS sky130_fd_pr__res_high_po_1p41 l=4.87
XCz_0 G1 VSS sky130_fd_pr__cap_mim_m3_1 l=5 w=5
XCdec_p_0 VDD VSS sky130_fd_pr__cap_mim_m3_1 l=9.555 w=20.085
XCdec_n_0 VSS VDD sky130_fd_pr__cap_mim_m3_1 l=9.555 w=28.11
.ends box_tia
