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
* Cf 0.5 pF cancels the divider pole that the pair's gate capacitance makes with Rin and Rf at vx
* (near 300 MHz at ff_hot), which lends 5 to 10 deg at the crossover in both modes without moving it.
* Cf puts a closed-loop pole near 160 MHz, above the band. Larger Cf raises beta above the
* crossover and costs gain margin at ss_cold. Top plate on vx, bottom plate on the low-impedance output.
xcfp vxp outn sky130_fd_pr__cap_mim_m3_1 w=16 l=15.5
xcfn vxn outp sky130_fd_pr__cap_mim_m3_1 w=16 l=15.5

.ends hatba_feedback
