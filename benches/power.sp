* HATBA idle supply power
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
save i(vsupply) v(vdd)

* take the idle current from a transient, not from the operating point
tran 1n 2u
let supply_power = -i(vsupply)*v(vdd)
meas tran power_w avg supply_power from=1u to=2u
let power_mw = power_w*1e3
echo "power_mw = $&power_mw"
.endc
.end
