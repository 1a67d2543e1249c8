* HATBA loop gain, Tian probes at the follower straps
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

* core with both straps opened by probes
xdut inp inn outp outn drvp drvn vocm ibias en lp vdd 0 hatba_core
vinjp drvp outp dc 0 ac 0
vinjn drvn outn dc 0 ac 0
iinjp 0 drvp dc 0 ac 0
iinjn 0 drvn dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
save v(drvp) v(drvn) i(vinjp) i(vinjn)
op

* differential voltage injection
alter @vinjp[acmag] = 1
alter @vinjn[acmag] = 1
alter @vinjn[acphase] = 180
ac dec 40 1e3 1e10

* differential current injection
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 1
alter @iinjn[acmag] = 1
alter @iinjn[acphase] = 180
ac dec 40 1e3 1e10

* common-mode voltage injection
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0
alter @vinjp[acmag] = 1
alter @vinjn[acmag] = 1
alter @vinjn[acphase] = 0
ac dec 40 1e3 1e10

* common-mode current injection
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 1
alter @iinjn[acmag] = 1
alter @iinjn[acphase] = 0
ac dec 40 1e3 1e10

* write the voltage-injection runs, then the current-injection runs
let dm_vp = ac1.v(drvp)
let dm_vn = ac1.v(drvn)
let dm_ip = ac1.i(vinjp)
let dm_in = ac1.i(vinjn)
let cm_vp = ac3.v(drvp)
let cm_vn = ac3.v(drvn)
let cm_ip = ac3.i(vinjp)
let cm_in = ac3.i(vinjn)
wrdata loop_v.dat dm_vp dm_vn dm_ip dm_in cm_vp cm_vn cm_ip cm_in
let dm_vp = ac2.v(drvp)
let dm_vn = ac2.v(drvn)
let dm_ip = ac2.i(vinjp)
let dm_in = ac2.i(vinjn)
let cm_vp = ac4.v(drvp)
let cm_vn = ac4.v(drvn)
let cm_ip = ac4.i(vinjp)
let cm_in = ac4.i(vinjn)
wrdata loop_i.dat dm_vp dm_vn dm_ip dm_in cm_vp cm_vn cm_ip cm_in
.endc
.end
