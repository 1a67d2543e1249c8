* HATBA core
.subckt hatba_core inp inn outp outn drvp drvn vocm ibias en lp vdd vss
xbias ibias en lp enb vbn vbp vdd vss hatba_bias
xin vxp vxn o1p o1n vbn vbp vcmfb vdd vss hatba_input_pair
xgain o1p o1n o2p o2n vbn en enb vdd vss hatba_gain_stage
xfol o2p o2n drvp drvn vbn vdd vss hatba_follower
xcmfb outp outn vocm vcmfb vbn en vdd vss hatba_cmfb
xfb inp inn vxp vxn outp outn vss hatba_feedback

.ends hatba_core
