* HATBA input pair
.subckt hatba_input_pair vxp vxn o1p o1n vbn vbp vcmfb vdd vss

* lvt pair
* L 1 for gm/gds near 100. W 160, twice the first sizing: deeper weak inversion lifts gm1 and
* brings the input noise at ss_hot from 15.45 to 14.17 nV/rtHz, 160 um2 each for matching.
* Drawn as four units of five 8 um fingers per side, common centroid.
xm1p o1p vxp tail vss sky130_fd_pr__nfet_01v8_lvt w=160 l=1 nf=20 ad=27.84 as=27.84 pd=198.96 ps=198.96
xm1n o1n vxn tail vss sky130_fd_pr__nfet_01v8_lvt w=160 l=1 nf=20 ad=27.84 as=27.84 pd=198.96 ps=198.96

* tail
* 20 bias units, 200 uA; Vdsat 0.1 V leaves 0.09 V of margin at ss_cold
xmt tail vbn vss vss sky130_fd_pr__nfet_01v8 w=100 l=1 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4

* fixed load share
* 20 uA per side, under the 35 uA that the pair still draws at ss_cold with both outputs at 0 V
xmfp o1p vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmfn o1n vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* CMFB load share
* 80 uA per side at balance, 2x the DDA diode; L 1 keeps the vcmfb pole near 100 MHz
xmcp o1p vcmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xmcn o1n vcmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

.ends hatba_input_pair
