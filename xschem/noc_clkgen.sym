v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 280 60 280 {}
L 4 -60 -20 -60 280 {}
L 4 60 -20 60 280 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=CLKG dir=in}
L 4 -80 0 -60 0 {}
T {CLKG} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=EN dir=in}
L 4 -80 20 -60 20 {}
T {EN} -55 14 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=PH1 dir=out}
L 4 60 0 80 0 {}
T {PH1} 55 -6 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=PH1B dir=out}
L 4 60 20 80 20 {}
T {PH1B} 55 14 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=PH1E dir=out}
L 4 60 40 80 40 {}
T {PH1E} 55 34 0 1 0.2 0.2 {}
B 5 77.5 57.5 82.5 62.5 {name=PH1EB dir=out}
L 4 60 60 80 60 {}
T {PH1EB} 55 54 0 1 0.2 0.2 {}
B 5 77.5 77.5 82.5 82.5 {name=PH2 dir=out}
L 4 60 80 80 80 {}
T {PH2} 55 74 0 1 0.2 0.2 {}
B 5 77.5 97.5 82.5 102.5 {name=PH2B dir=out}
L 4 60 100 80 100 {}
T {PH2B} 55 94 0 1 0.2 0.2 {}
B 5 77.5 117.5 82.5 122.5 {name=PH2E dir=out}
L 4 60 120 80 120 {}
T {PH2E} 55 114 0 1 0.2 0.2 {}
B 5 77.5 137.5 82.5 142.5 {name=PH2EB dir=out}
L 4 60 140 80 140 {}
T {PH2EB} 55 134 0 1 0.2 0.2 {}
B 5 77.5 157.5 82.5 162.5 {name=PRESET dir=out}
L 4 60 160 80 160 {}
T {PRESET} 55 154 0 1 0.2 0.2 {}
B 5 77.5 177.5 82.5 182.5 {name=PRESETB dir=out}
L 4 60 180 80 180 {}
T {PRESETB} 55 174 0 1 0.2 0.2 {}
B 5 77.5 197.5 82.5 202.5 {name=STB1 dir=out}
L 4 60 200 80 200 {}
T {STB1} 55 194 0 1 0.2 0.2 {}
B 5 77.5 217.5 82.5 222.5 {name=STB2 dir=out}
L 4 60 220 80 220 {}
T {STB2} 55 214 0 1 0.2 0.2 {}
B 5 77.5 237.5 82.5 242.5 {name=VDD dir=inout}
L 4 60 240 80 240 {}
T {VDD} 55 234 0 1 0.2 0.2 {}
B 5 77.5 257.5 82.5 262.5 {name=VSS dir=inout}
L 4 60 260 80 260 {}
T {VSS} 55 254 0 1 0.2 0.2 {}
T {@symname} -55 285 0 0 0.2 0.2 {}
T {@name} -55 -40 0 0 0.2 0.2 {}
