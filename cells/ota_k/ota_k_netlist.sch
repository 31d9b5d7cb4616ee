v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {xschem writes a top cell's .subckt line without parameters, so ota_k is netlisted
as the one child of this cell, where the line takes them from the symbol's template.} -200 -200 0 0 0.2 0.2 {}
C {ota_k.sym} 0 0 0 0 {name=X1}
C {devices/ipin.sym} -120 -30 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -120 30 0 0 {name=p2 lab=INN}
C {devices/opin.sym} 120 0 0 0 {name=p3 lab=OUT}
C {devices/ipin.sym} -120 -90 0 0 {name=p4 lab=VB}
C {devices/iopin.sym} 120 -90 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} 120 90 0 0 {name=p6 lab=VSS}
C {devices/lab_pin.sym} -80 -30 0 0 {name=l1 lab=INP}
C {devices/lab_pin.sym} -80 30 0 0 {name=l2 lab=INN}
C {devices/lab_pin.sym} 80 0 0 1 {name=l3 lab=OUT}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l4 lab=VB}
C {devices/lab_pin.sym} 0 -80 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 0 80 0 0 {name=l6 lab=VSS}
