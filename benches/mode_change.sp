* HATBA change of mode while enabled
.include cells/hatba.spice
.include cells/hatba_core.spice
.include benches/surroundings.spice

* lp rises at 0.5 us and falls at 2.5 us, 1 ns edges, at vdd when high
vsupply vdd 0 {vdd}
vlp lp 0 pwl(0 0 0.5u 0 0.501u {vdd} 2.5u {vdd} 2.501u 0)

* 0.4 V differential held at the output
vmixp mixp 0 0.955
vmixn mixn 0 0.845
ven ensrc 0 {vdd}
xenv mixp mixn ensrc inp inn outp outn vocm ibias en vdd 0 hatba_surroundings
xdut inp inn outp outn vocm ibias en lp vdd 0 hatba

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
tran 0.5n 4.5u 0 0.5n
wrdata mode_change.dat v(outp) v(outn)
.endc
.end
