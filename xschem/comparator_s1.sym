v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 -60 80 60 80 {}
L 4 -60 -80 -60 80 {}
L 4 60 -80 60 80 {}
B 5 -62.5 -62.5 -57.5 -57.5 {name=INP dir=in}
B 5 -62.5 -42.5 -57.5 -37.5 {name=INN dir=in}
B 5 -62.5 -2.5 -57.5 2.5 {name=RST dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=RSTB dir=in}
B 5 -62.5 37.5 -57.5 42.5 {name=LAT dir=in}
B 5 57.5 -22.5 62.5 -17.5 {name=Q dir=out}
B 5 57.5 17.5 62.5 22.5 {name=QB dir=out}
B 5 -62.5 57.5 -57.5 62.5 {name=IBIAS dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {INP} -55 -65 0 0 0.15 0.15 {}
T {INN} -55 -45 0 0 0.15 0.15 {}
T {RST} -55 -5 0 0 0.15 0.15 {}
T {RSTB} -55 15 0 0 0.15 0.15 {}
T {LAT} -55 35 0 0 0.15 0.15 {}
T {IBIAS} -55 55 0 0 0.15 0.15 {}
T {Q} 45 -25 0 0 0.15 0.15 {}
T {QB} 40 15 0 0 0.15 0.15 {}
T {@symname} -30 -5 0 0 0.2 0.2 {}
T {@name} -30 -100 0 0 0.2 0.2 {}
