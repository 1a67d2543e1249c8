* HATBA gain against level at 1 MHz
.include cells/hatba.spice
.include cells/hatba_core.spice
.include benches/surroundings.spice

* low-power mode pin at vdd when a row sets lp = 1, low otherwise
.param lp=0
vlp lp 0 {lp*vdd}

* mixer amplitude per side, 0.11 V gives 0.8 Vppd at the output
.param amp=0.11

vsupply vdd 0 {vdd}
vmixp mixp 0 sin(0.9 {amp} 1e6)
vmixn mixn 0 sin(0.9 {-amp} 1e6)
ven ensrc 0 {vdd}
xenv mixp mixn ensrc inp inn outp outn vocm ibias en vdd 0 hatba_surroundings
xdut inp inn outp outn vocm ibias en lp vdd 0 hatba

.control
set wr_singlescale
set wr_vecnames
save v(inp) v(inn) v(outp) v(outn)
tran 1n 4u 0 1n
linearize v(inp) v(inn) v(outp) v(outn)
wrdata compression.dat v(inp) v(inn) v(outp) v(outn)
.endc
.end
