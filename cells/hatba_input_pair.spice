* HATBA input pair
.subckt hatba_input_pair vxp vxn o1p o1n vbn vbp vcmfb vdd vss

* lvt pair
* L 1 for gm/gds near 75 at 185 uA. W 160 at twice the first current: gm/ID 19.6 at ss_cold,
* 3.6 mS, so the degeneration below leaves Gm near the undegenerated pair's with 160 um2 each
* for matching and the same gate load on vx. Drawn as four units of five 8 um fingers per side.
xm1p o1p vxp sp vss sky130_fd_pr__nfet_01v8_lvt w=160 l=1 nf=20 ad=27.84 as=27.84 pd=198.96 ps=198.96
xm1n o1n vxn sn vss sky130_fd_pr__nfet_01v8_lvt w=160 l=1 nf=20 ad=27.84 as=27.84 pd=198.96 ps=198.96

* source degeneration
* two 1 um units in parallel per side, about 125 Ohm, gm Rs near 0.45 at ss_cold
* The pair's third-order error at 19 MHz falls about as (1 + gm Rs)^3 at the same Gm, and the
* units sit between each source and one shared tail, so the tail's noise stays common mode.
* The 23 mV drop leaves the tail 65 mV of margin at ss_cold.
xrsp1 sp tail vss sky130_fd_pr__res_high_po w=2.85 l=1
xrsp2 sp tail vss sky130_fd_pr__res_high_po w=2.85 l=1
xrsn1 sn tail vss sky130_fd_pr__res_high_po w=2.85 l=1
xrsn2 sn tail vss sky130_fd_pr__res_high_po w=2.85 l=1

* tail
* 40 bias units, 400 uA (375 uA at tt)
xmt tail vbn vss vss sky130_fd_pr__nfet_01v8 w=200 l=1 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2

* fixed load share
* 35 uA per side from the L 2 vbp line, under the 70 uA that the pair draws at ss_cold with both
* outputs at 0 V. L 2 halves its gds on o1. Width sets the share so that the CMFB share is
* exactly twice the DDA diode's current at balance.
xmfp o1p vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=2 nf=4 ad=10.44 as=15.66 pd=73.16 ps=109.74
xmfn o1n vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=2 nf=4 ad=10.44 as=15.66 pd=73.16 ps=109.74

* CMFB load share
* 150 uA per side at balance, 2x the DDA diode; L 1 keeps the vcmfb pole near 100 MHz
xmcp o1p vcmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=8 ad=23.2 as=29 pd=162.32 ps=202.9
xmcn o1n vcmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=8 ad=23.2 as=29 pd=162.32 ps=202.9

.ends hatba_input_pair
