v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -160 -60 -120 -60 {lab=inp}
N -160 -40 -120 -40 {lab=inn}
N 120 -20 160 -20 {lab=outp}
N 120 20 160 20 {lab=outn}
N -160 0 -120 0 {lab=vocm}
N -160 40 -120 40 {lab=ibias}
N -160 60 -120 60 {lab=en}
N -160 80 -120 80 {lab=lp}
N 0 -160 0 -120 {lab=vdd}
N 0 120 0 160 {lab=vss}
C {hatba.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -160 -60 0 0 {name=p1 lab=inp}
C {lab_pin.sym} -160 -40 0 0 {name=p2 lab=inn}
C {lab_pin.sym} 160 -20 0 1 {name=p3 lab=outp}
C {lab_pin.sym} 160 20 0 1 {name=p4 lab=outn}
C {lab_pin.sym} -160 0 0 0 {name=p5 lab=vocm}
C {lab_pin.sym} -160 40 0 0 {name=p6 lab=ibias}
C {lab_pin.sym} -160 60 0 0 {name=p7 lab=en}
C {lab_pin.sym} -160 80 0 0 {name=p10 lab=lp}
C {lab_pin.sym} 0 -160 3 0 {name=p8 lab=vdd}
C {lab_pin.sym} 0 160 1 0 {name=p9 lab=vss}
