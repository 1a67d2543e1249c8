* HATBA supply current while disabled
.include cells/hatba.spice
.include cells/hatba_core.spice
.include benches/surroundings.spice

* low-power mode pin at vdd when a row sets lp = 1, low otherwise
.param lp=0
vlp lp 0 {lp*vdd}

* The IP's own vdd pin is fed through the ammeter vpin, and the bench's ibias mirror
* hangs on vdd ahead of it. The 20 uA of the reference thus stays out of
* disabled_ua, and what enters at the ibias pin leaves through vss.
vsupply vdd 0 {vdd}
vpin vdd vddpin 0
vmixp mixp 0 0.9
vmixn mixn 0 0.9
ven ensrc 0 0
xenv mixp mixn ensrc inp inn outp outn vocm ibias en vdd 0 hatba_surroundings
xdut inp inn outp outn vocm ibias en lp vddpin 0 hatba

.control
save i(vpin) v(outp) v(outn)

* take the idle levels from a transient, not from the operating point
tran 1n 2u
let pin_ua = i(vpin)*1e6
meas tran disabled_ua avg pin_ua from=1u to=2u
meas tran outp_disabled_v avg v(outp) from=1u to=2u
meas tran outn_disabled_v avg v(outn) from=1u to=2u
.endc
.end
