* HATBA third harmonic at 0.8 Vppd
.include cells/hatba.spice
.include cells/hatba_core.spice
.include benches/surroundings.spice

* low-power mode pin at vdd when a row sets lp = 1, low otherwise
.param lp=0
vlp lp 0 {lp*vdd}

* 0.4 Vppd differential at the mixer, 5 MHz unless a row sets f0, started from the operating point
.param f0=5e6
vsupply vdd 0 {vdd}
vmixp mixp 0 sin(0.9 0.11 {f0})
vmixn mixn 0 sin(0.9 -0.11 {f0})
ven ensrc 0 {vdd}
xenv mixp mixn ensrc inp inn outp outn vocm ibias en vdd 0 hatba_surroundings
xdut inp inn outp outn vocm ibias en lp vdd 0 hatba

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)

* fixed step, so the record is uniform for the spectrum
tran 0.25n 3u 0 0.25n
linearize v(outp) v(outn)
wrdata hd3.dat v(outp) v(outn)
.endc
.end
