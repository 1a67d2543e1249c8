* HATBA gain stage
.subckt hatba_gain_stage o1p o1n o2p o2n vbn en enb vdd vss

* lvt drivers
* 300 uA at ss_cold, gm2 near 4 mS, which lifts the o2 pole to hold the margin at the faster loop
* W 600 keeps Vdsat near 0.12 V under the follower gate at the 0.9 V peak
* L 1 for gm/gds near 45, and a Vsg that keeps the stage-1 loads saturated at ff_hot
xm2p o2p o1p vsw vdd sky130_fd_pr__pfet_01v8_lvt w=600 l=1 nf=30 ad=87 as=92.8 pd=608.7 ps=649.3
xm2n o2n o1n vsw vdd sky130_fd_pr__pfet_01v8_lvt w=600 l=1 nf=30 ad=87 as=92.8 pd=608.7 ps=649.3

* sinks
* 30 bias units, 300 uA
xm3p o2p vbn vss vss sky130_fd_pr__nfet_01v8 w=150 l=1 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.3
xm3n o2n vbn vss vss sky130_fd_pr__nfet_01v8 w=150 l=1 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.3

* Miller compensation
* Cc 2.32 pF sets the loop crossover near 50 MHz at tt with beta 0.355, as high as the phase
* margin allows at ff_hot, because the error at vx near 19 MHz falls with the crossover
* Rz near 610 Ohm, about 1.8/gm2, puts the zero in the left half plane near 250 MHz
* Above the pole split Rz makes o2 inductive, and the ring there grows as sqrt(gm2 Rz), so Rz sits
* below the 770 Ohm of the undamped stage; Cf across each Rf gives back the phase.
* The MIM bottom plate sits on the low-impedance o2.
xrzp o1p zp vss sky130_fd_pr__res_high_po w=2.85 l=4.1
* two 30 x 19 um units, 1.16 pF each; the kit's generator draws no MIM over 30 um a side
xccp1 zp o2p sky130_fd_pr__cap_mim_m3_1 w=30 l=19
xccp2 zp o2p sky130_fd_pr__cap_mim_m3_1 w=30 l=19
xrzn o1n zn vss sky130_fd_pr__res_high_po w=2.85 l=4.1
xccn1 zn o2n sky130_fd_pr__cap_mim_m3_1 w=30 l=19
xccn2 zn o2n sky130_fd_pr__cap_mim_m3_1 w=30 l=19

* differential damper across o2
* Above the pole split the Miller branch makes o2 inductive, and at ss_cold (Rz highest) o2 rings
* near 200 MHz with Q near 2.3 in the loop. 2 x 2k and 0.25 pF in series, 2k and 0.5 pF to a
* virtual ground on each side, load o2 with about 0.25 mS there and little near the crossover,
* so the gain margin at ss_cold goes from 7.9 to about 11 dB. A heavier damper costs phase margin with lp high.
* Differential only, as the common-mode loop has 12 dB of gain margin or more without it. The two
* capacitor units face opposite ways, so each side carries one bottom plate.
xrdp o2p dp vss sky130_fd_pr__res_high_po w=2.85 l=16
xrdn o2n dn vss sky130_fd_pr__res_high_po w=2.85 l=16
xcdp dp dn sky130_fd_pr__cap_mim_m3_1 w=8 l=7.5
xcdn dn dp sky130_fd_pr__cap_mim_m3_1 w=8 l=7.5

* supply switch of the drivers, on while enabled
* Off while disabled, so that the lvt drivers, whose gates then sit at vdd with 1.98 V across
* them, leak through a standard-Vt device in series: 1.3 nA in place of 1.43 uA at ff_hot.
* W 480 at L 0.35 drops 11 mV at ss_cold with both drivers' 630 uA through it. The drop comes
* off the drivers' margin at the 0.9 V peak: HD3 at ss_cold is -52.3 dBc with W 240, -54.1 with
* W 480 and -55.6 with no switch (schematic). At L 0.15 and 0.25 the drawn fingers' gates did
* not join into one net.
* Shared by both drivers, so the differential current does not pass it.
xhead vsw enb vdd vdd sky130_fd_pr__pfet_01v8 w=480 l=0.35 nf=48 ad=69.6 as=72.5 pd=493.92 ps=514.5

* hold the stage off when disabled
* o1 at vdd and the supply switch turn the driver off, so the o2 clamp takes only the leakage
* and the followers' gates sit at 0 V. Minimum-size, so no DC current and under 1 fF on each node.
xoffp o1p en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffn o1n en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclampp o2p enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclampn o2n enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends hatba_gain_stage
