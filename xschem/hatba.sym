v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path hatba.sym]]/../cells/hatba.spice])"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 100 {}
L 4 100 100 -100 100 {}
L 4 -100 100 -100 -100 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=inp dir=in}
L 4 -120 -60 -100 -60 {}
T {inp} -95 -64 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=inn dir=in}
L 4 -120 -40 -100 -40 {}
T {inn} -95 -44 0 0 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=outp dir=out}
L 4 100 -20 120 -20 {}
T {outp} 95 -24 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=outn dir=out}
L 4 100 20 120 20 {}
T {outn} 95 16 0 1 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=vocm dir=in}
L 4 -120 0 -100 0 {}
T {vocm} -95 -4 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=ibias dir=in}
L 4 -120 40 -100 40 {}
T {ibias} -95 36 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=en dir=in}
L 4 -120 60 -100 60 {}
T {en} -95 56 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=lp dir=in}
L 4 -120 80 -100 80 {}
T {lp} -95 76 0 0 0.2 0.2 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
L 4 0 -120 0 -100 {}
T {vdd} -9 -95 0 0 0.2 0.2 {}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
L 4 0 100 0 120 {}
T {vss} -9 84 0 0 0.2 0.2 {}
T {@symname} -30 -30 0 0 0.3 0.3 {}
T {@name} 105 -115 0 0 0.2 0.2 {}
