* HATBA output followers
.subckt hatba_follower o2p o2n drvp drvn vbn vdd vss

* lvt followers, each in its own p-well inside deep n-well, body on source
* W 1400 puts 440 uA deep in weak inversion, for a Vgs that leaves the driver 0.15 V of Vsd at the
* 0.9 V output peak at fs_cold, 8 mV over its Vdsat. At W 1000 the driver sat 7 mV into triode
* there and HD3 at fs_cold was -48.8 dBc (extracted). 20 um fingers, drawn as two units of 35.
xm4p vdd o2p drvp drvp sky130_fd_pr__nfet_01v8_lvt w=1400 l=0.5 nf=70 ad=208.8 as=208.8 pd=1460.88 ps=1460.88
xm4n vdd o2n drvn drvn sky130_fd_pr__nfet_01v8_lvt w=1400 l=0.5 nf=70 ad=208.8 as=208.8 pd=1460.88 ps=1460.88

* sinks
* 50 bias units, 500 uA; the feedback network returns 65 uA of it
xm5p drvp vbn vss vss sky130_fd_pr__nfet_01v8 w=250 l=1 nf=50 ad=36.25 as=37.7 pd=264.5 ps=275.1
xm5n drvn vbn vss vss sky130_fd_pr__nfet_01v8 w=250 l=1 nf=50 ad=36.25 as=37.7 pd=264.5 ps=275.1

.ends hatba_follower
