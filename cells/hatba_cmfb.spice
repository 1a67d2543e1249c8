* HATBA common-mode feedback DDA

.subckt hatba_cmfb outp outn vocm vcmfb vbn en vdd vss

* compare outp with vocm
* native, L in the long bin (0.6 to 0.908), gm/ID 16 at 20 uA
xsensep vcmfb outp sp1 vss sky130_fd_pr__nfet_03v3_nvt w=16 l=0.9 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* matches xsensep
xrefp refload vocm sp2 vss sky130_fd_pr__nfet_03v3_nvt w=16 l=0.9 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* 7.0 kOhm, with 2/gm of 6.4 kOhm sets the 0.2 mS CM gain at tt
xdegp sp1 sp2 vss sky130_fd_pr__res_high_po w=2.85 l=60
* 20 uA, 5 um per 10 uA
xtailsp sp1 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* 20 uA
xtailrp sp2 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* compare outn with vocm
* matches xsensep
xsensen vcmfb outn sn1 vss sky130_fd_pr__nfet_03v3_nvt w=16 l=0.9 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* matches xsensep
xrefn refload vocm sn2 vss sky130_fd_pr__nfet_03v3_nvt w=16 l=0.9 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* matches xdegp
xdegn sn1 sn2 vss sky130_fd_pr__res_high_po w=2.85 l=60
* 20 uA
xtailsn sn1 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* 20 uA
xtailrn sn2 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* sum the sense currents into the diode
* The diode is lvt so that vcmfb stays near 0.8 V at ss_cold. A pfet_01v8 diode
* would put the sense drains near 0.36 V there, with every native device in triode.
* 40 uA, width set so that a 6 x 10 um share carries 60 uA at tt with its drain at 0.9 V
xload vcmfb vcmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40.8 l=1 nf=4 ad=5.916 as=8.874 pd=41.96 ps=62.94
* matches xload, so that both devices of a pair see the same drain voltage
xrefload refload refload vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40.8 l=1 nf=4 ad=5.916 as=8.874 pd=41.96 ps=62.94

* lift vcmfb when disabled
* no DC current, minimum size
xoff vcmfb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends hatba_cmfb
