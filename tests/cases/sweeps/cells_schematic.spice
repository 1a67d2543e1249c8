* The cells of bench compression
.subckt hatba_core inp inn outp outn drvp drvn vocm ibias en vdd vss
xpair inp inn vxp vxn ibias vdd vss hatba_input_pair
.ends
