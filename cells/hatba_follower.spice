* HATBA output followers
.subckt hatba_follower o2p o2n drvp drvn vbn vdd vss

* lvt followers, each in its own p-well inside deep n-well, body on source
* 440 uA at gm/ID 25, deep enough in weak inversion for a Vgs of 0.57 V at ss_cold,
* so that the driver keeps 0.15 V of Vsd at the 0.9 V output peak; 20 um fingers, drawn as two units of 25
xm4p vdd o2p drvp drvp sky130_fd_pr__nfet_01v8_lvt w=1000 l=0.5 nf=50 ad=150.8 as=150.8 pd=1055.08 ps=1055.08
xm4n vdd o2n drvn drvn sky130_fd_pr__nfet_01v8_lvt w=1000 l=0.5 nf=50 ad=150.8 as=150.8 pd=1055.08 ps=1055.08

* sinks
* 50 bias units, 500 uA; the feedback network returns 65 uA of it
xm5p drvp vbn vss vss sky130_fd_pr__nfet_01v8 w=250 l=1 nf=50 ad=36.25 as=37.7 pd=264.5 ps=275.1
xm5n drvn vbn vss vss sky130_fd_pr__nfet_01v8 w=250 l=1 nf=50 ad=36.25 as=37.7 pd=264.5 ps=275.1

.ends hatba_follower
