* HATBA input offset
.include cells/hatba.spice
.include cells/hatba_core.spice
.include benches/surroundings.spice

* low-power mode pin at vdd when a row sets lp = 1, low otherwise
.param lp=0
vlp lp 0 {lp*vdd}

vsupply vdd 0 {vdd}
vmixp mixp 0 0.9
vmixn mixn 0 0.9
ven ensrc 0 {vdd}
xenv mixp mixn ensrc inp inn outp outn vocm ibias en vdd 0 hatba_surroundings
xdut inp inn outp outn vocm ibias en lp vdd 0 hatba

.control
save v(outp) v(outn)
op

* refer the output offset to the pins through the gain of two
let vos_mv = (v(outp)-v(outn))/2*1e3
echo "vos_mv = $&vos_mv"
.endc
.end
