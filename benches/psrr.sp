* HATBA supply rejection
.include cells/hatba.spice
.include cells/hatba_core.spice
.include benches/surroundings.spice

* low-power mode pin at vdd when a row sets lp = 1, low otherwise
.param lp=0
vlp lp 0 {lp*vdd}

* Rejection is given plainly as output volts per volt of vdd, in dB, so it is negative
* and not divided by the signal gain. The ibias mirror in the surroundings hangs from
* vdd too, as a user's reference would.
vsupply vdd 0 dc {vdd} ac 1
vmixp mixp 0 0.9
vmixn mixn 0 0.9
ven ensrc 0 {vdd}
xenv mixp mixn ensrc inp inn outp outn vocm ibias en vdd 0 hatba_surroundings
xdut inp inn outp outn vocm ibias en lp vdd 0 hatba

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(vdd)
ac dec 50 1e5 1e8

* differential and common-mode output per volt of vdd
let psrr_dm = v(outp,outn)/v(vdd)
let psrr_cm = (v(outp)+v(outn))/2/v(vdd)
let dm_db = db(psrr_dm)
let cm_db = db(psrr_cm)
meas ac psrr_dm_1m_db find dm_db at=1e6
meas ac psrr_dm_10m_db find dm_db at=10e6
meas ac psrr_cm_1m_db find cm_db at=1e6
meas ac psrr_cm_10m_db find cm_db at=10e6

* write both curves for the datasheet's plot
wrdata psrr.dat psrr_dm psrr_cm
.endc
.end
