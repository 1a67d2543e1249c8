* HATBA two-tone intermodulation near the band edge
.include cells/hatba.spice
.include cells/hatba_core.spice
.include benches/surroundings.spice

* low-power mode pin at vdd when a row sets lp = 1, low otherwise
.param lp=0
vlp lp 0 {lp*vdd}

* two tones at 31 and 33 times 0.6 MHz, so 1.667 us holds whole periods of both
* and of the products at 2 f1 - f2 and 2 f2 - f1
.param f1 = 18.6e6
.param f2 = 19.8e6
.param a1 = 0.055
.param a2 = 0.055

* mixer: common mode, then one tone per source on each side
vsupply vdd 0 {vdd}
vmixp mixp tp2 0.9
vtonep1 tp1 0 sin(0 {a1} {f1}) ac 0.5
vtonep2 tp2 tp1 sin(0 {a2} {f2})
vmixn mixn tn2 0.9
vtonen1 tn1 0 sin(0 {-a1} {f1}) ac 0.5 180
vtonen2 tn2 tn1 sin(0 {-a2} {f2})
ven ensrc 0 {vdd}
xenv mixp mixn ensrc inp inn outp outn vocm ibias en vdd 0 hatba_surroundings
xdut inp inn outp outn vocm ibias en lp vdd 0 hatba

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)

* level each tone to 0.2 V peak differential at the output
* The first source of each side carries 0.5 V of ac, 1 V differential at the mixer.
ac lin 3 18.6e6 21e6
let gain = mag(v(outp) - v(outn))
let level1 = 0.1 / gain[0]
let level2 = 0.1 / gain[1]
print gain
alterparam a1 = $&level1
alterparam a2 = $&level2
reset

* fixed step from the operating point; 0.6 us to settle, then the record
tran 0.25n 2.2667u 0 0.25n
linearize v(outp) v(outn)
wrdata im3.dat v(outp) v(outn)
.endc
.end
