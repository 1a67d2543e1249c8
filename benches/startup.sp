* HATBA start-up, four cases side by side
.include cells/hatba.spice
.include cells/hatba_core.spice
.include benches/surroundings.spice

* low-power mode pin at vdd when a row sets lp = 1, low otherwise
.param lp=0
vlp lp 0 {lp*vdd}
* the mode, read by the control block for the record's length
.csparam lp_mode={lp}

* power-up with en tied high, supply ramped in 100 ns from 0
vsupply1 vdd1 0 pwl(0 0 100n {vdd})
vmixp1 mixp1 0 0.9
vmixn1 mixn1 0 0.9
xenv1 mixp1 mixn1 vdd1 inp1 inn1 outp1 outn1 vocm1 ibias1 en1 vdd1 0 hatba_surroundings
xdut1 inp1 inn1 outp1 outn1 vocm1 ibias1 en1 lp vdd1 0 hatba

* en rising at 100 ns
vsupply2 vdd2 0 {vdd}
vmixp2 mixp2 0 0.9
vmixn2 mixn2 0 0.9
ven2 ensrc2 0 pwl(0 0 100n 0 100.2n {vdd})
xenv2 mixp2 mixn2 ensrc2 inp2 inn2 outp2 outn2 vocm2 ibias2 en2 vdd2 0 hatba_surroundings
xdut2 inp2 inn2 outp2 outn2 vocm2 ibias2 en2 lp vdd2 0 hatba

* outputs held at 0 V by bench switches, released at 50 ns
* An .ic release from a forced operating point stalls the fast-corner transient in its first picoseconds.
vsupply3 vdd3 0 {vdd}
vmixp3 mixp3 0 0.9
vmixn3 mixn3 0 0.9
ven3 ensrc3 0 {vdd}
vhold3 hold3 0 pwl(0 {vdd} 50n {vdd} 51n 0)
xholdp3 outp3 hold3 0 0 sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
xholdn3 outn3 hold3 0 0 sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
xenv3 mixp3 mixn3 ensrc3 inp3 inn3 outp3 outn3 vocm3 ibias3 en3 vdd3 0 hatba_surroundings
xdut3 inp3 inn3 outp3 outn3 vocm3 ibias3 en3 lp vdd3 0 hatba

* en rising at 100 ns with the mixer at 0 V, its common mode arriving at 500 ns
vsupply4 vdd4 0 {vdd}
vmixp4 mixp4 0 pwl(0 0 500n 0 510n 0.9)
vmixn4 mixn4 0 pwl(0 0 500n 0 510n 0.9)
ven4 ensrc4 0 pwl(0 0 100n 0 100.2n {vdd})
xenv4 mixp4 mixn4 ensrc4 inp4 inn4 outp4 outn4 vocm4 ibias4 en4 vdd4 0 hatba_surroundings
xdut4 inp4 inn4 outp4 outn4 vocm4 ibias4 en4 lp vdd4 0 hatba

.control
set wr_singlescale
set wr_vecnames
save v(outp1) v(outn1) v(vocm1) v(outp2) v(outn2) v(vocm2) v(ibias2) v(vdd2) v(outp3) v(outn3) v(vocm3) v(outp4) v(outn4) v(vocm4) v(ibias4) v(vdd4)
* record each mode past its row's limit after the last event at 510 ns, so that a case that has
* not settled reads longer than the limit: 1000 ns with lp low, 2000 ns with lp high
* A 1 ns step limit moved the worst case by 0.2 ns against 0.5 ns, and one case by 8.6 ns.
if lp_mode > 0.5
  tran 0.2n 3u 0 1n
else
  tran 0.2n 1.6u 0 1n
end
linearize
wrdata startup.dat v(outp1) v(outn1) v(vocm1) v(outp2) v(outn2) v(vocm2) v(ibias2) v(vdd2) v(outp3) v(outn3) v(vocm3) v(outp4) v(outn4) v(vocm4) v(ibias4) v(vdd4)
.endc
.end
