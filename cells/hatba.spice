* HATBA top
* The straps join each follower output to its pin, so the loop bench can open them in hatba_core.
.subckt hatba inp inn outp outn vocm ibias en lp vdd vss
xcore inp inn outp outn outp outn vocm ibias en lp vdd vss hatba_core
.ends hatba
