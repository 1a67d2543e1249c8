* HATBA bias lines

.subckt hatba_bias ibias en lp enb vbn vbp vdd vss

* take the 10 uA reference
* 10 uA, the unit of every NMOS source (5 um per 10 uA)
xref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* halve the reference in the low-power mode
* With lp high a second diode equal to xref shares the 10 uA, so vbn sets 5 uA a unit and
* every NMOS source, vbp and through them the shares and the DDA run at half current.
* The switches sit in its drain only, where their drop costs it Vds and not current;
* en in series keeps it off while disabled, whatever lp is.
xhalf half ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* no DC current of their own; 0.75 V of Vgs at ss_cold on a 5 uA path
xlpon ibias lp lpmid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlpen lpmid en half vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* invert en
* no DC current, minimum length
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* no DC current; 1 um wide like its pull-up, the narrowest that the layout straps on two levels
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pass the diode voltage to vbn
* A transmission gate is used because an NMOS alone does not pass vbn (0.75 V)
* at 1.62 V and -40 C on the slow corner. The ibias diode stays on while disabled.
* no DC current, W=10 gives 2.5 kOhm at ss_cold, 15 ns with vbn's 6 pF gate load
xpassn vbn en ibias vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* matches xpassn
xpassp vbn enb ibias vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* grounds vbn when disabled, no DC current
xclampn vbn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* make vbp
* 20 uA, 5 um per 10 uA
xleg vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* 20 uA, L 2 like the fixed shares that it mirrors into
xvbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=42.8 l=2 nf=4 ad=6.206 as=9.309 pd=43.96 ps=65.94
* lifts vbp when disabled, no DC current
xclampp vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends hatba_bias
