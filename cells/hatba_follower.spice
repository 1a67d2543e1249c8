* HATBA output followers
.subckt hatba_follower o2p o2n drvp drvn vbn vdd vss

* lvt followers, each in its own p-well inside deep n-well, body on source
* 440 uA deep in weak inversion, for a Vgs near 0.56 V at ss_cold, so that the driver keeps its
* Vdsat at the 0.9 V output peak; 20 um fingers, drawn as two units of 30
* W 1200 rather than 1000 buys the driver about 5 mV at fs_cold, where HD3 was -48.8 dBc. Wider
* still (1400, 1800) gives more, but its Cgs on o2 takes the phase margin with lp high.
* L 0.5: at L 0.35 and below HD3 at fs_cold and ss_cold gets worse, not better.
xm4p vdd o2p drvp drvp sky130_fd_pr__nfet_01v8_lvt w=1200 l=0.5 nf=60 ad=181 as=181 pd=1266.1 ps=1266.1
xm4n vdd o2n drvn drvn sky130_fd_pr__nfet_01v8_lvt w=1200 l=0.5 nf=60 ad=181 as=181 pd=1266.1 ps=1266.1

* sinks
* 50 bias units, 500 uA; the feedback network returns 65 uA of it
xm5p drvp vbn vss vss sky130_fd_pr__nfet_01v8 w=250 l=1 nf=50 ad=36.25 as=37.7 pd=264.5 ps=275.1
xm5n drvn vbn vss vss sky130_fd_pr__nfet_01v8 w=250 l=1 nf=50 ad=36.25 as=37.7 pd=264.5 ps=275.1

.ends hatba_follower
