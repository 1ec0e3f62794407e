v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -160 80 -160 {}
L 4 -80 160 80 160 {}
L 4 -80 -160 -80 160 {}
L 4 80 -160 80 160 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=INP dir=in}
L 4 -100 -140 -80 -140 {}
T {INP} -76 -146 0 0 0.12 0.12 {}
B 5 -102.5 -114.5 -97.5 -109.5 {name=INN dir=in}
L 4 -100 -112 -80 -112 {}
T {INN} -76 -118 0 0 0.12 0.12 {}
B 5 97.5 -42.5 102.5 -37.5 {name=OUTP dir=out}
L 4 80 -40 100 -40 {}
T {OUTP} 75 -46 0 1 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=OUTN dir=out}
L 4 80 40 100 40 {}
T {OUTN} 75 34 0 1 0.15 0.15 {}
B 5 -102.5 -86.5 -97.5 -81.5 {name=VCM dir=in}
L 4 -100 -84 -80 -84 {}
T {VCM} -76 -90 0 0 0.12 0.12 {}
B 5 17.5 -182.5 22.5 -177.5 {name=IBIAS dir=inout}
L 4 20 -180 20 -160 {}
T {IBIAS} 16 -155 0 0 0.12 0.12 {}
B 5 -102.5 -58.5 -97.5 -53.5 {name=PHS dir=in}
L 4 -100 -56 -80 -56 {}
T {PHS} -76 -62 0 0 0.12 0.12 {}
B 5 -102.5 -30.5 -97.5 -25.5 {name=PHSB dir=in}
L 4 -100 -28 -80 -28 {}
T {PHSB} -76 -34 0 0 0.12 0.12 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=PHA dir=in}
L 4 -100 0 -80 0 {}
T {PHA} -76 -6 0 0 0.12 0.12 {}
B 5 -102.5 25.5 -97.5 30.5 {name=PHAB dir=in}
L 4 -100 28 -80 28 {}
T {PHAB} -76 22 0 0 0.12 0.12 {}
B 5 -102.5 53.5 -97.5 58.5 {name=PRESET dir=in}
L 4 -100 56 -80 56 {}
T {PRESET} -76 50 0 0 0.12 0.12 {}
B 5 -102.5 81.5 -97.5 86.5 {name=PRESETB dir=in}
L 4 -100 84 -80 84 {}
T {PRESETB} -76 78 0 0 0.12 0.12 {}
B 5 -22.5 -182.5 -17.5 -177.5 {name=VDD dir=inout}
L 4 -20 -180 -20 -160 {}
T {VDD} -24 -155 0 0 0.12 0.12 {}
B 5 -2.5 177.5 2.5 182.5 {name=VSS dir=inout}
L 4 0 160 0 180 {}
T {VSS} -8 140 0 0 0.12 0.12 {}
B 5 37.5 177.5 42.5 182.5 {name=VCMC dir=inout}
L 4 40 160 40 180 {}
T {VCMC} 32 140 0 0 0.12 0.12 {}
B 5 57.5 177.5 62.5 182.5 {name=VCMG dir=inout}
L 4 60 160 60 180 {}
T {VCMG} 52 125 0 0 0.12 0.12 {}
T {@symname} -40 -20 0 0 0.2 0.2 {}
T {@name} -40 0 0 0 0.2 0.2 {}
