v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wpair=@wpair lpair=@lpair wdif=@wdif ldif=@ldif wtail=@wtail ltail=@ltail wnm=@wnm lnm=@lnm wpm=@wpm lpm=@lpm"
template="name=X1 wpair=8u lpair=4u wdif=5.5u ldif=4u wtail=2u ltail=10u wnm=1u lnm=100u wpm=1u lpm=100u"
}
V {}
S {}
E {}
L 4 -60 -50 -60 50 {}
L 4 -60 -50 60 0 {}
L 4 -60 50 60 0 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 30 -60 30 {}
L 4 60 0 80 0 {}
L 4 0 -80 0 -25 {}
L 4 -20 -80 -20 -33 {}
L 4 0 25 0 80 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=INP dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=INN dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=out}
B 5 -22.5 -82.5 -17.5 -77.5 {name=VB dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {+} -52 -40 0 0 0.3 0.3 {}
T {-} -52 20 0 0 0.3 0.3 {}
T {INP} -100 -48 0 0 0.2 0.2 {}
T {INN} -100 12 0 0 0.2 0.2 {}
T {OUT} 65 -18 0 0 0.2 0.2 {}
T {VB} -40 -95 0 0 0.2 0.2 {}
T {VDD} 5 -95 0 0 0.2 0.2 {}
T {VSS} 5 85 0 0 0.2 0.2 {}
T {@symname} -40 -8 0 0 0.25 0.25 {}
T {@name} 20 -50 0 0 0.2 0.2 {}
