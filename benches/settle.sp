* HATBA 0.8 V differential output step
.include cells/hatba.spice
.include cells/hatba_core.spice
.include benches/surroundings.spice

* low-power mode pin at vdd when a row sets lp = 1, low otherwise
.param lp=0
vlp lp 0 {lp*vdd}

* 0.44 V differential at the mixer, 0.8 V at the output after the 100 Ohm source,
* rising at 20 ns and falling at 220 ns, 1 ns edges
vsupply vdd 0 {vdd}
vmixp mixp 0 pwl(0 0.79 20n 0.79 21n 1.01 220n 1.01 221n 0.79)
vmixn mixn 0 pwl(0 1.01 20n 1.01 21n 0.79 220n 0.79 221n 1.01)
ven ensrc 0 {vdd}
xenv mixp mixn ensrc inp inn outp outn vocm ibias en vdd 0 hatba_surroundings
xdut inp inn outp outn vocm ibias en lp vdd 0 hatba

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
tran 0.05n 420n 0 0.05n
wrdata settle.dat v(outp) v(outn)
.endc
.end
