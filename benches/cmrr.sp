* HATBA common-mode rejection
.include cells/hatba.spice
.include cells/hatba_core.spice
.include benches/surroundings.spice

* low-power mode pin at vdd when a row sets lp = 1, low otherwise
.param lp=0
vlp lp 0 {lp*vdd}

* Both mixer sources carry the same ac volt, so the input is common mode alone. Rejection
* is given plainly as output volts per volt of it, in dB. Without mismatch the differential
* output is set only by the asymmetry of the drawn core, so its figure means little until
* the bench is run over mismatch samples.
vsupply vdd 0 {vdd}
vmixp mixp 0 dc 0.9 ac 1
vmixn mixn 0 dc 0.9 ac 1
ven ensrc 0 {vdd}
xenv mixp mixn ensrc inp inn outp outn vocm ibias en vdd 0 hatba_surroundings
xdut inp inn outp outn vocm ibias en lp vdd 0 hatba

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(mixp) v(mixn)
ac dec 50 1e5 1e8

* differential and common-mode output per volt of the mixer's common mode
let common = (v(mixp)+v(mixn))/2
let cmrr_dm = v(outp,outn)/common
let cmrr_cm = (v(outp)+v(outn))/2/common
let dm_db = db(cmrr_dm)
let cm_db = db(cmrr_cm)
meas ac cmrr_dm_1m_db find dm_db at=1e6
meas ac cmrr_dm_10m_db find dm_db at=10e6
meas ac cmrr_cm_1m_db find cm_db at=1e6
meas ac cmrr_cm_10m_db find cm_db at=10e6

wrdata cmrr.dat cmrr_dm cmrr_cm
.endc
.end
