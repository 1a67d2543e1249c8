* HATBA supply power in both modes
.include cells/hatba.spice
.include cells/hatba_core.spice
.include benches/surroundings.spice

* lp follows the mode flag, the second run sets it high
.param mode=0
vlp lp 0 {mode*vdd}

vsupply vdd 0 {vdd}
vmixp mixp 0 0.9
vmixn mixn 0 0.9
ven ensrc 0 {vdd}
xenv mixp mixn ensrc inp inn outp outn vocm ibias en vdd 0 hatba_surroundings
xdut inp inn outp outn vocm ibias en lp vdd 0 hatba

.control
save i(vsupply) v(vdd)

* full mode
tran 1n 2u
let supply_power = -i(vsupply)*v(vdd)
meas tran full_w avg supply_power from=1u to=2u
let full_mw = full_w*1e3
echo "full_mw = $&full_mw"
* keep the figure, as the next run starts a new plot
set full_power = $&full_w

* low-power mode, from its own operating point
alterparam mode=1
reset
tran 1n 2u
let supply_power = -i(vsupply)*v(vdd)
meas tran lp_w avg supply_power from=1u to=2u

let lp_mw = lp_w*1e3
let lp_ratio_pct = 100*lp_w/$full_power
echo "lp_mw = $&lp_mw"
echo "lp_ratio_pct = $&lp_ratio_pct"
.endc
.end
