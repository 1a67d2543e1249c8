* Flat hatba_core in Magic's form

.subckt hatba_core inp inn outp outn drvp drvn vocm ibias en lp vdd vss
X0 vxp inp vss sky130_fd_pr__res_high_po w=2.85 l=7.5
X1 o1p vxp xin_tail vss sky130_fd_pr__nfet_01v8_lvt ad=1.392 pd=10.58 as=1.392 ps=10.58 w=8 l=1
X2 xfb_fbp vxp vss sky130_fd_pr__res_high_po w=2.85 l=7.5
X3 o1n vxn xin_tail vss sky130_fd_pr__nfet_01v8_lvt ad=1.392 pd=10.58 as=1.392 ps=10.58 w=8 l=1
X4 outn xfb_fbp vss sky130_fd_pr__res_high_po w=2.85 l=7.5
X5 inn vxn vss sky130_fd_pr__res_high_po w=2.85 l=7.5
X6 o1p xgain_zp vss sky130_fd_pr__res_high_po w=2.85 l=5.5
X7 xcmfb_sp1 xcmfb_sp2 vss sky130_fd_pr__res_high_po w=2.85 l=60
X8 vss vss vss sky130_fd_pr__res_high_po w=2.85 l=7.5
X9 vxn xfb_fbn vss
+ sky130_fd_pr__res_high_po w=2.85 l=7.5
X10 xgain_zp o2p sky130_fd_pr__cap_mim_m3_1 l=22.7 w=30
X11 o1n xgain_zn vss sky130_fd_pr__res_high_po w=2.85 l=5.5
X12 xfb_fbn outp vss sky130_fd_pr__res_high_po w=2.85 l=7.5
X13 xcmfb_sn1 xcmfb_sn2 vss sky130_fd_pr__res_high_po w=2.85 l=60
C0 vxp vss 12.4f
C1 vxn vss 12.1f
C2 xfb_fbp vss 5.87f
C3 xfb_fbn vss 5.92f
C4 outp vss 31.3f
C5 outn vss 30.8f
.ends
