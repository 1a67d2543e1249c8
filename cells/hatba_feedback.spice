* HATBA feedback network
.subckt hatba_feedback inp inn vxp vxn outp outn vss

* one 1 kOhm unit in, two in series back
* identical 2.85 um units set the ratio, 7.5 um long for 1 kOhm with the head resistance
* The feedback crosses over, vxp to outn, because vxp drives outp without inversion.
xrip inp vxp vss sky130_fd_pr__res_high_po w=2.85 l=7.5
xrfp1 vxp fbp vss sky130_fd_pr__res_high_po w=2.85 l=7.5
xrfp2 fbp outn vss sky130_fd_pr__res_high_po w=2.85 l=7.5
xrin inn vxn vss sky130_fd_pr__res_high_po w=2.85 l=7.5
xrfn1 vxn fbn vss sky130_fd_pr__res_high_po w=2.85 l=7.5
xrfn2 fbn outp vss sky130_fd_pr__res_high_po w=2.85 l=7.5

.ends hatba_feedback
