* HATBA common-mode feedback DDA

.subckt hatba_cmfb outp outn vocm vcmfb vbn en vdd vss

* compare outp with vocm
* native, L in the long bin (0.6 to 0.908), gm/ID 16 at 40 uA
xsensep vcmfb outp sp1 vss sky130_fd_pr__nfet_03v3_nvt w=32 l=0.9 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
* matches xsensep
xrefp refload vocm sp2 vss sky130_fd_pr__nfet_03v3_nvt w=32 l=0.9 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
* 7.0 kOhm, with 2/gm of 3.2 kOhm, holds the CM gain near its first value at twice the current
xdegp sp1 sp2 vss sky130_fd_pr__res_high_po w=2.85 l=60
* 40 uA, 5 um per 10 uA
xtailsp sp1 vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* 40 uA
xtailrp sp2 vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* compare outn with vocm
* matches xsensep
xsensen vcmfb outn sn1 vss sky130_fd_pr__nfet_03v3_nvt w=32 l=0.9 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
* matches xsensep
xrefn refload vocm sn2 vss sky130_fd_pr__nfet_03v3_nvt w=32 l=0.9 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
* matches xdegp
xdegn sn1 sn2 vss sky130_fd_pr__res_high_po w=2.85 l=60
* 40 uA
xtailsn sn1 vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* 40 uA
xtailrn sn2 vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* sum the sense currents into the diode
* The diode is lvt so that vcmfb stays near 0.8 V at ss_cold. A pfet_01v8 diode
* would put the sense drains near 0.36 V there, with every native device in triode.
* 80 uA, half the width of a CMFB share, so the share carries twice its current
xload vcmfb vcmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=81.6 l=1 nf=8 ad=11.832 as=14.79 pd=83.92 ps=104.9
* matches xload, so that both devices of a pair see the same drain voltage
xrefload refload refload vdd vdd sky130_fd_pr__pfet_01v8_lvt w=81.6 l=1 nf=8 ad=11.832 as=14.79 pd=83.92 ps=104.9

* lift vcmfb when disabled
* no DC current, minimum size
xoff vcmfb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends hatba_cmfb
