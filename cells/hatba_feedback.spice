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

* phase lead across each Rf
* Cf 0.8 pF more than cancels the divider pole that the pair's gate capacitance makes with Rin and
* Rf at vx, which lends phase at the crossover in both modes without moving it, most with lp high.
* Cf puts a closed-loop pole near 100 MHz, above the band. More Cf raises beta above the
* crossover and costs gain margin at ss_cold, which the lower Rz wins back.
* Top plate on vx, bottom plate on the low-impedance output.
xcfp vxp outn sky130_fd_pr__cap_mim_m3_1 w=25.5 l=15.5
xcfn vxn outp sky130_fd_pr__cap_mim_m3_1 w=25.5 l=15.5

.ends hatba_feedback
