* HATBA overdrive slew and recovery
.include cells/hatba.spice
.include cells/hatba_core.spice
.include benches/surroundings.spice

* low-power mode pin at vdd when a row sets lp = 1, low otherwise
.param lp=0
vlp lp 0 {lp*vdd}

* The mixer steps from -0.44 to +0.44 V differential at 20 ns, twice the settle bench's
* step, so the output would swing 1.6 V if it could. At 150 ns the input returns to the
* settle bench's +0.22 V, a normal 0.4 V at the output, and the recovery is timed from there.
vsupply vdd 0 {vdd}
vmixp mixp 0 pwl(0 0.68 20n 0.68 21n 1.12 150n 1.12 151n 1.01)
vmixn mixn 0 pwl(0 1.12 20n 1.12 21n 0.68 150n 0.68 151n 0.79)
ven ensrc 0 {vdd}
xenv mixp mixn ensrc inp inn outp outn vocm ibias en vdd 0 hatba_surroundings
xdut inp inn outp outn vocm ibias en lp vdd 0 hatba

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
tran 0.05n 300n 0 0.05n
wrdata slew.dat v(outp) v(outn)
.endc
.end
