* HATBA closed-loop response and open-loop gain
.include cells/hatba_core.spice
.include benches/surroundings.spice

* low-power mode pin at vdd when a row sets lp = 1, low otherwise
.param lp=0
vlp lp 0 {lp*vdd}

vsupply vdd 0 {vdd}
vmixp mixp 0 dc 0.9 ac 0.5
vmixn mixn 0 dc 0.9 ac 0.5 180
ven ensrc 0 {vdd}
xenv mixp mixn ensrc inp inn outp outn vocm ibias en vdd 0 hatba_surroundings
* the core with its straps, as hatba joins them, so that vx is a node of the core itself
* in the schematic and in the core's extraction alike
xdut inp inn outp outn outp outn vocm ibias en lp vdd 0 hatba_core

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(xdut.vxp) v(xdut.vxn) v(mixp) v(mixn)
ac dec 50 1e3 1e9

* closed loop from the mixer's open-circuit voltage
let closed = db(v(outp,outn)/v(mixp,mixn))
meas ac closed_1k find closed at=1e3
let edge = closed_1k - 3
meas ac closed_edge when closed=edge fall=1
let bw_mhz = closed_edge/1e6
echo "bw_mhz = $&bw_mhz"

* open loop from the OTA's own input, inside the loop
let open = db(v(outp,outn)/v(xdut.vxp,xdut.vxn))
meas ac open_1k find open at=1e3
let dc_gain_db = open_1k
echo "dc_gain_db = $&dc_gain_db"

* write both responses for the datasheet's plot
let closed_loop = v(outp,outn)/v(mixp,mixn)
let open_loop = v(outp,outn)/v(xdut.vxp,xdut.vxn)
wrdata ac.dat closed_loop open_loop
.endc
.end
