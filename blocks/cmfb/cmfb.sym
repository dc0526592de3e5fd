v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -90 80 -90 {}
L 4 -80 90 80 90 {}
L 4 -80 -90 -80 90 {}
L 4 80 -90 80 90 {}
L 4 -100 -70 -80 -70 {}
L 4 -100 -50 -80 -50 {}
L 4 80 -70 100 -70 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
L 4 -100 30 -80 30 {}
L 4 -100 50 -80 50 {}
L 4 -100 70 -80 70 {}
L 4 80 -50 100 -50 {}
L 4 80 -30 100 -30 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=OUTP dir=in}
B 5 -102.5 -52.5 -97.5 -47.5 {name=OUTN dir=in}
B 5 97.5 -72.5 102.5 -67.5 {name=CMC dir=out}
B 5 -102.5 -32.5 -97.5 -27.5 {name=CMREF dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=VCM dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=PH1 dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=PH1B dir=in}
B 5 -102.5 47.5 -97.5 52.5 {name=PH2 dir=in}
B 5 -102.5 67.5 -97.5 72.5 {name=PH2B dir=in}
B 5 97.5 -52.5 102.5 -47.5 {name=VDD dir=inout}
B 5 97.5 -32.5 102.5 -27.5 {name=VSS dir=inout}
T {@symname} -80 -120 0 0 0.25 0.25 {}
T {@name} -80 95 0 0 0.2 0.2 {}
T {OUTP} -75 -76 0 0 0.2 0.2 {}
T {OUTN} -75 -56 0 0 0.2 0.2 {}
T {CMC} 75 -76 0 1 0.2 0.2 {}
T {CMREF} -75 -36 0 0 0.2 0.2 {}
T {VCM} -75 -16 0 0 0.2 0.2 {}
T {PH1} -75 4 0 0 0.2 0.2 {}
T {PH1B} -75 24 0 0 0.2 0.2 {}
T {PH2} -75 44 0 0 0.2 0.2 {}
T {PH2B} -75 64 0 0 0.2 0.2 {}
T {VDD} 75 -56 0 1 0.2 0.2 {}
T {VSS} 75 -36 0 1 0.2 0.2 {}
