v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -400 -560 0 0 {name=p2 lab=INN}
C {devices/opin.sym} -400 -520 0 0 {name=p3 lab=OUT}
C {devices/ipin.sym} -400 -480 0 0 {name=p4 lab=VB}
C {devices/iopin.sym} -400 -440 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 -400 0 0 {name=p6 lab=VSS}
T {tails} 0 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -640 0 0 {name=T1
l=\{ltail\}
w=\{wtail\}
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -610 0 1 {name=l14 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} -20 -640 0 0 {name=l15 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 20 -670 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -640 0 1 {name=l17 sig_type=std_logic lab=VDD}
T {long: tail noise and mismatch} 60 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -640 0 0 {name=T2
l=\{ltail\}
w=\{wtail\}
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 -610 0 1 {name=l20 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 400 -640 0 0 {name=l21 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 440 -670 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 440 -640 0 1 {name=l23 sig_type=std_logic lab=VDD}
T {matched to T1} 480 -650 0 0 0.2 0.2 {}
T {pair, 2 series each} 0 -540 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -460 0 0 {name=P1a
l=\{lpair\}
w=\{wpair\}
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l27 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} -20 -460 0 0 {name=l28 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 20 -490 0 1 {name=l29 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 -460 0 1 {name=l30 sig_type=std_logic lab=VDD}
T {pair unit: composite L = 2 lpair} 60 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -350 0 0 {name=P1b
l=\{lpair\}
w=\{wpair\}
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -320 0 1 {name=l33 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} -20 -350 0 0 {name=l34 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 20 -380 0 1 {name=l35 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {second series unit} 60 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -460 0 0 {name=P2a
l=\{lpair\}
w=\{wpair\}
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 -430 0 1 {name=l39 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 400 -460 0 0 {name=l40 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 440 -490 0 1 {name=l41 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 440 -460 0 1 {name=l42 sig_type=std_logic lab=VDD}
T {mirror image of P1a} 480 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -350 0 0 {name=P2b
l=\{lpair\}
w=\{wpair\}
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 -320 0 1 {name=l45 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 400 -350 0 0 {name=l46 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 440 -380 0 1 {name=l47 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 440 -350 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {mirror image of P1b} 480 -360 0 0 0.2 0.2 {}
T {diffusers, two 4-series chains from A to B} 840 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -640 0 0 {name=D1a
l=\{ldif\}
w=\{wdif\}
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 -610 0 1 {name=l52 sig_type=std_logic lab=E1}
C {devices/lab_pin.sym} 820 -640 0 0 {name=l53 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 860 -670 0 1 {name=l54 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 860 -640 0 1 {name=l55 sig_type=std_logic lab=VDD}
T {chain unit: 4 series set ratio m} 900 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -530 0 0 {name=D1b
l=\{ldif\}
w=\{wdif\}
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 -500 0 1 {name=l58 sig_type=std_logic lab=E2}
C {devices/lab_pin.sym} 820 -530 0 0 {name=l59 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 860 -560 0 1 {name=l60 sig_type=std_logic lab=E1}
C {devices/lab_pin.sym} 860 -530 0 1 {name=l61 sig_type=std_logic lab=VDD}
T {same unit} 900 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -420 0 0 {name=D1c
l=\{ldif\}
w=\{wdif\}
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 -390 0 1 {name=l64 sig_type=std_logic lab=E3}
C {devices/lab_pin.sym} 820 -420 0 0 {name=l65 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 860 -450 0 1 {name=l66 sig_type=std_logic lab=E2}
C {devices/lab_pin.sym} 860 -420 0 1 {name=l67 sig_type=std_logic lab=VDD}
T {same unit} 900 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -310 0 0 {name=D1d
l=\{ldif\}
w=\{wdif\}
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 -280 0 1 {name=l70 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 820 -310 0 0 {name=l71 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 860 -340 0 1 {name=l72 sig_type=std_logic lab=E3}
C {devices/lab_pin.sym} 860 -310 0 1 {name=l73 sig_type=std_logic lab=VDD}
T {same unit} 900 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 -640 0 0 {name=D2a
l=\{ldif\}
w=\{wdif\}
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 -610 0 1 {name=l76 sig_type=std_logic lab=F1}
C {devices/lab_pin.sym} 1240 -640 0 0 {name=l77 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1280 -670 0 1 {name=l78 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1280 -640 0 1 {name=l79 sig_type=std_logic lab=VDD}
T {chain unit: 4 series set ratio m} 1320 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 -530 0 0 {name=D2b
l=\{ldif\}
w=\{wdif\}
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 -500 0 1 {name=l82 sig_type=std_logic lab=F2}
C {devices/lab_pin.sym} 1240 -530 0 0 {name=l83 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1280 -560 0 1 {name=l84 sig_type=std_logic lab=F1}
C {devices/lab_pin.sym} 1280 -530 0 1 {name=l85 sig_type=std_logic lab=VDD}
T {same unit} 1320 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 -420 0 0 {name=D2c
l=\{ldif\}
w=\{wdif\}
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 -390 0 1 {name=l88 sig_type=std_logic lab=F3}
C {devices/lab_pin.sym} 1240 -420 0 0 {name=l89 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1280 -450 0 1 {name=l90 sig_type=std_logic lab=F2}
C {devices/lab_pin.sym} 1280 -420 0 1 {name=l91 sig_type=std_logic lab=VDD}
T {same unit} 1320 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 -310 0 0 {name=D2d
l=\{ldif\}
w=\{wdif\}
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 -280 0 1 {name=l94 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1240 -310 0 0 {name=l95 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1280 -340 0 1 {name=l96 sig_type=std_logic lab=F3}
C {devices/lab_pin.sym} 1280 -310 0 1 {name=l97 sig_type=std_logic lab=VDD}
T {same unit} 1320 -320 0 0 0.2 0.2 {}
T {NMOS mirrors} 0 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -120 0 0 {name=N1
l=\{lnm\}
w=\{wnm\}
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l101 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} -20 -120 0 0 {name=l102 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {diode of INP arm} 60 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 -120 0 0 {name=N3
l=\{lnm\}
w=\{wnm\}
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 -150 0 1 {name=l107 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 400 -120 0 0 {name=l108 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 440 -90 0 1 {name=l109 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 -120 0 1 {name=l110 sig_type=std_logic lab=VSS}
T {sinks INP arm at OUT} 480 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 -120 0 0 {name=N2
l=\{lnm\}
w=\{wnm\}
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 -150 0 1 {name=l113 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 820 -120 0 0 {name=l114 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 860 -90 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 -120 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {diode of INN arm} 900 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 -120 0 0 {name=N4
l=\{lnm\}
w=\{wnm\}
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 -150 0 1 {name=l119 sig_type=std_logic lab=G5}
C {devices/lab_pin.sym} 1240 -120 0 0 {name=l120 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 1280 -90 0 1 {name=l121 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 -120 0 1 {name=l122 sig_type=std_logic lab=VSS}
T {INN arm to PMOS mirror} 1320 -130 0 0 0.2 0.2 {}
T {PMOS mirror to OUT} 0 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 80 0 0 {name=M5
l=\{lpm\}
w=\{wpm\}
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 110 0 1 {name=l126 sig_type=std_logic lab=G5}
C {devices/lab_pin.sym} -20 80 0 0 {name=l127 sig_type=std_logic lab=G5}
C {devices/lab_pin.sym} 20 50 0 1 {name=l128 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 80 0 1 {name=l129 sig_type=std_logic lab=VDD}
T {diode, sources INN arm} 60 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 80 0 0 {name=M6
l=\{lpm\}
w=\{wpm\}
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 110 0 1 {name=l132 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 400 80 0 0 {name=l133 sig_type=std_logic lab=G5}
C {devices/lab_pin.sym} 440 50 0 1 {name=l134 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 440 80 0 1 {name=l135 sig_type=std_logic lab=VDD}
T {sources INN arm into OUT} 480 70 0 0 0.2 0.2 {}
C {devices/code.sym} -400 -220 0 0 {name=SUBCKT_HEAD
only_toplevel=false
place=header
value=".subckt ota_k INP INN OUT VB VDD VSS wpair=4u lpair=2u wdif=4u ldif=2u wtail=2u ltail=10u wnm=2u lnm=10u wpm=2u lpm=10u"
}
C {devices/code.sym} -400 -60 0 0 {name=SUBCKT_END
only_toplevel=false
place=end
value=".ends ota_k"
}
