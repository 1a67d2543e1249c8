* HATBA input-referred noise
.include cells/hatba.spice
.include cells/hatba_core.spice
.include benches/surroundings.spice

* low-power mode pin at vdd when a row sets lp = 1, low otherwise
.param lp=0
vlp lp 0 {lp*vdd}

vsupply vdd 0 {vdd}
vmixp mixp 0 dc 0.9 ac 1
vmixn mixn 0 dc 0.9
ven ensrc 0 {vdd}
xenv mixp mixn ensrc inp inn outp outn vocm ibias en vdd 0 hatba_surroundings
xdut inp inn outp outn vocm ibias en lp vdd 0 hatba

.control
* vmixp alone carries the whole differential input, so its gain is the differential gain
* The summary point keeps each device's share, which the post script sums for the feedback resistors.
noise v(outp,outn) vmixp lin 1 1e6 1e6 1
setplot noise1

* write every contribution
* The extracted core renames its devices, so no contribution is named here.
set wr_singlescale
set wr_vecnames
wrdata noise.dat all

let en_nv = inoise_spectrum*1e9
echo "en_nv = $&en_nv"
.endc
.end
