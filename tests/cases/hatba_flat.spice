* Flat hatba in Magic's form, the core's inner nets as xcore_n

.subckt hatba inp inn outp outn vocm ibias en lp vdd vss
X0 xcore_vxp inp vss sky130_fd_pr__res_high_po w=2.85 l=7.5
X1 xcore_o1p xcore_vxp xcore_xin_tail vss sky130_fd_pr__nfet_01v8_lvt ad=1.392 pd=10.58 as=1.392 ps=10.58 w=8 l=1
X2 xcore_xfb_fbp xcore_vxp vss sky130_fd_pr__res_high_po w=2.85 l=7.5
X3 xcore_o1n xcore_vxn xcore_xin_tail vss sky130_fd_pr__nfet_01v8_lvt ad=1.392 pd=10.58 as=1.392 ps=10.58 w=8 l=1
X4 outn xcore_xfb_fbp vss sky130_fd_pr__res_high_po w=2.85 l=7.5
X5 inn xcore_vxn vss sky130_fd_pr__res_high_po w=2.85 l=7.5
X6 xcore_o1p xcore_xgain_zp vss sky130_fd_pr__res_high_po w=2.85 l=5.5
X7 xcore_xcmfb_sp1 xcore_xcmfb_sp2 vss sky130_fd_pr__res_high_po w=2.85 l=60
X8 vss vss vss sky130_fd_pr__res_high_po w=2.85 l=7.5
X9 xcore_vxn xcore_xfb_fbn vss
+ sky130_fd_pr__res_high_po w=2.85 l=7.5
X10 xcore_xgain_zp xcore_o2p sky130_fd_pr__cap_mim_m3_1 l=22.7 w=30
X11 xcore_o1n xcore_xgain_zn vss sky130_fd_pr__res_high_po w=2.85 l=5.5
X12 xcore_xfb_fbn outp vss sky130_fd_pr__res_high_po w=2.85 l=7.5
X13 xcore_xcmfb_sn1 xcore_xcmfb_sn2 vss sky130_fd_pr__res_high_po w=2.85 l=60
C0 xcore_vxp vss 12.4f
C1 xcore_vxn vss 12.1f
C2 xcore_xfb_fbp vss 5.87f
C3 xcore_xfb_fbn vss 5.92f
C4 outp vss 31.3f
C5 outn vss 30.8f
.ends
