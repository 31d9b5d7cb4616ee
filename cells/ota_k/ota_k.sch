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
T {same size as the VB diode
units: copies the reference} 60 -650 0 0 0.2 0.2 {}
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
T {one tail a side} 480 -650 0 0 0.2 0.2 {}
T {pair, 2 series each, in its own well on A or B} 0 -540 0 0 0.3 0.3 {}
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
C {devices/lab_pin.sym} 20 -460 0 1 {name=l30 sig_type=std_logic lab=A}
T {pair unit: 2 in series
set the pair W/L, and so k} 60 -470 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 20 -350 0 1 {name=l36 sig_type=std_logic lab=A}
T {same unit} 60 -360 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 440 -460 0 1 {name=l42 sig_type=std_logic lab=B}
T {same unit as P1a} 480 -470 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 440 -350 0 1 {name=l48 sig_type=std_logic lab=B}
T {same unit} 480 -360 0 0 0.2 0.2 {}
T {diffusers, single long devices from A to B, wells on A and B} 840 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -640 0 0 {name=D1
l=\{ldif\}
w=\{wdif\}
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 -610 0 1 {name=l52 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 820 -640 0 0 {name=l53 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 860 -670 0 1 {name=l54 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 860 -640 0 1 {name=l55 sig_type=std_logic lab=A}
T {one device: series units would
stall the transient at Vds = 0} 900 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 -640 0 0 {name=D2
l=\{ldif\}
w=\{wdif\}
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 -610 0 1 {name=l76 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1240 -640 0 0 {name=l77 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1280 -670 0 1 {name=l78 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1280 -640 0 1 {name=l79 sig_type=std_logic lab=B}
T {same size, gated by INN, well on B} 1320 -650 0 0 0.2 0.2 {}
T {NMOS mirrors, 4 series each} 0 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -120 0 0 {name=N1a
l=\{lnm\}
w=\{wnm\}
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l101 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} -20 -120 0 0 {name=l102 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l103 sig_type=std_logic lab=N11}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {diode of INP arm:
long and narrow, strong inversion:
low noise, mirror pole far above 120 Hz} 60 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -10 0 0 {name=N1b
l=\{lnm\}
w=\{wnm\}
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -40 0 1 {name=l107 sig_type=std_logic lab=N11}
C {devices/lab_pin.sym} -20 -10 0 0 {name=l108 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 20 20 0 1 {name=l109 sig_type=std_logic lab=N12}
C {devices/lab_pin.sym} 20 -10 0 1 {name=l110 sig_type=std_logic lab=VSS}
T {same unit} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=N1c
l=\{lnm\}
w=\{wnm\}
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 70 0 1 {name=l113 sig_type=std_logic lab=N12}
C {devices/lab_pin.sym} -20 100 0 0 {name=l114 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 20 130 0 1 {name=l115 sig_type=std_logic lab=N13}
C {devices/lab_pin.sym} 20 100 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {same unit} 60 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 210 0 0 {name=N1d
l=\{lnm\}
w=\{wnm\}
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 180 0 1 {name=l119 sig_type=std_logic lab=N13}
C {devices/lab_pin.sym} -20 210 0 0 {name=l120 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 20 240 0 1 {name=l121 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 210 0 1 {name=l122 sig_type=std_logic lab=VSS}
T {same unit} 60 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 -120 0 0 {name=N3a
l=\{lnm\}
w=\{wnm\}
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 -150 0 1 {name=l125 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 400 -120 0 0 {name=l126 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 440 -90 0 1 {name=l127 sig_type=std_logic lab=N31}
C {devices/lab_pin.sym} 440 -120 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {sinks INP arm at OUT:
long and narrow, strong inversion:
low noise, mirror pole far above 120 Hz} 480 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 -10 0 0 {name=N3b
l=\{lnm\}
w=\{wnm\}
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 -40 0 1 {name=l131 sig_type=std_logic lab=N31}
C {devices/lab_pin.sym} 400 -10 0 0 {name=l132 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 440 20 0 1 {name=l133 sig_type=std_logic lab=N32}
C {devices/lab_pin.sym} 440 -10 0 1 {name=l134 sig_type=std_logic lab=VSS}
T {same unit} 480 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 100 0 0 {name=N3c
l=\{lnm\}
w=\{wnm\}
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 70 0 1 {name=l137 sig_type=std_logic lab=N32}
C {devices/lab_pin.sym} 400 100 0 0 {name=l138 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 440 130 0 1 {name=l139 sig_type=std_logic lab=N33}
C {devices/lab_pin.sym} 440 100 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {same unit} 480 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 210 0 0 {name=N3d
l=\{lnm\}
w=\{wnm\}
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 180 0 1 {name=l143 sig_type=std_logic lab=N33}
C {devices/lab_pin.sym} 400 210 0 0 {name=l144 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 440 240 0 1 {name=l145 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 210 0 1 {name=l146 sig_type=std_logic lab=VSS}
T {same unit} 480 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 -120 0 0 {name=N2a
l=\{lnm\}
w=\{wnm\}
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 -150 0 1 {name=l149 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 820 -120 0 0 {name=l150 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 860 -90 0 1 {name=l151 sig_type=std_logic lab=N21}
C {devices/lab_pin.sym} 860 -120 0 1 {name=l152 sig_type=std_logic lab=VSS}
T {diode of INN arm:
long and narrow, strong inversion:
low noise, mirror pole far above 120 Hz} 900 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 -10 0 0 {name=N2b
l=\{lnm\}
w=\{wnm\}
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 -40 0 1 {name=l155 sig_type=std_logic lab=N21}
C {devices/lab_pin.sym} 820 -10 0 0 {name=l156 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 860 20 0 1 {name=l157 sig_type=std_logic lab=N22}
C {devices/lab_pin.sym} 860 -10 0 1 {name=l158 sig_type=std_logic lab=VSS}
T {same unit} 900 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 100 0 0 {name=N2c
l=\{lnm\}
w=\{wnm\}
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 70 0 1 {name=l161 sig_type=std_logic lab=N22}
C {devices/lab_pin.sym} 820 100 0 0 {name=l162 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 860 130 0 1 {name=l163 sig_type=std_logic lab=N23}
C {devices/lab_pin.sym} 860 100 0 1 {name=l164 sig_type=std_logic lab=VSS}
T {same unit} 900 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 210 0 0 {name=N2d
l=\{lnm\}
w=\{wnm\}
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 180 0 1 {name=l167 sig_type=std_logic lab=N23}
C {devices/lab_pin.sym} 820 210 0 0 {name=l168 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 860 240 0 1 {name=l169 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 210 0 1 {name=l170 sig_type=std_logic lab=VSS}
T {same unit} 900 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 -120 0 0 {name=N4a
l=\{lnm\}
w=\{wnm\}
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 -150 0 1 {name=l173 sig_type=std_logic lab=G5}
C {devices/lab_pin.sym} 1240 -120 0 0 {name=l174 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 1280 -90 0 1 {name=l175 sig_type=std_logic lab=N41}
C {devices/lab_pin.sym} 1280 -120 0 1 {name=l176 sig_type=std_logic lab=VSS}
T {INN arm to PMOS mirror:
long and narrow, strong inversion:
low noise, mirror pole far above 120 Hz} 1320 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 -10 0 0 {name=N4b
l=\{lnm\}
w=\{wnm\}
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 -40 0 1 {name=l179 sig_type=std_logic lab=N41}
C {devices/lab_pin.sym} 1240 -10 0 0 {name=l180 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 1280 20 0 1 {name=l181 sig_type=std_logic lab=N42}
C {devices/lab_pin.sym} 1280 -10 0 1 {name=l182 sig_type=std_logic lab=VSS}
T {same unit} 1320 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 100 0 0 {name=N4c
l=\{lnm\}
w=\{wnm\}
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 70 0 1 {name=l185 sig_type=std_logic lab=N42}
C {devices/lab_pin.sym} 1240 100 0 0 {name=l186 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 1280 130 0 1 {name=l187 sig_type=std_logic lab=N43}
C {devices/lab_pin.sym} 1280 100 0 1 {name=l188 sig_type=std_logic lab=VSS}
T {same unit} 1320 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 210 0 0 {name=N4d
l=\{lnm\}
w=\{wnm\}
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 180 0 1 {name=l191 sig_type=std_logic lab=N43}
C {devices/lab_pin.sym} 1240 210 0 0 {name=l192 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 1280 240 0 1 {name=l193 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 210 0 1 {name=l194 sig_type=std_logic lab=VSS}
T {same unit} 1320 200 0 0 0.2 0.2 {}
T {PMOS mirror to OUT, 2 series each} 0 360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 440 0 0 {name=M5a
l=\{lpm\}
w=\{wpm\}
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 470 0 1 {name=l198 sig_type=std_logic lab=M51}
C {devices/lab_pin.sym} -20 440 0 0 {name=l199 sig_type=std_logic lab=G5}
C {devices/lab_pin.sym} 20 410 0 1 {name=l200 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 440 0 1 {name=l201 sig_type=std_logic lab=VDD}
T {diode, sources INN arm:
long and narrow, strong inversion:
low noise, mirror pole far above 120 Hz} 60 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 550 0 0 {name=M5b
l=\{lpm\}
w=\{wpm\}
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 580 0 1 {name=l204 sig_type=std_logic lab=G5}
C {devices/lab_pin.sym} -20 550 0 0 {name=l205 sig_type=std_logic lab=G5}
C {devices/lab_pin.sym} 20 520 0 1 {name=l206 sig_type=std_logic lab=M51}
C {devices/lab_pin.sym} 20 550 0 1 {name=l207 sig_type=std_logic lab=VDD}
T {same unit} 60 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 440 0 0 {name=M6a
l=\{lpm\}
w=\{wpm\}
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 470 0 1 {name=l210 sig_type=std_logic lab=M61}
C {devices/lab_pin.sym} 400 440 0 0 {name=l211 sig_type=std_logic lab=G5}
C {devices/lab_pin.sym} 440 410 0 1 {name=l212 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 440 440 0 1 {name=l213 sig_type=std_logic lab=VDD}
T {sources INN arm into OUT:
long and narrow, strong inversion:
low noise, mirror pole far above 120 Hz} 480 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 550 0 0 {name=M6b
l=\{lpm\}
w=\{wpm\}
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 580 0 1 {name=l216 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 400 550 0 0 {name=l217 sig_type=std_logic lab=G5}
C {devices/lab_pin.sym} 440 520 0 1 {name=l218 sig_type=std_logic lab=M61}
C {devices/lab_pin.sym} 440 550 0 1 {name=l219 sig_type=std_logic lab=VDD}
T {same unit} 480 540 0 0 0.2 0.2 {}
