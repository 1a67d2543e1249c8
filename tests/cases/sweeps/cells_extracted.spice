* The cells of bench compression
* hatba_core, extracted by Magic
.subckt hatba_core inp inn outp outn drvp drvn vocm ibias en vdd vss
X0 xgain_vsw enb vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.35
.ends
