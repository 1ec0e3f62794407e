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
L 4 -60 200 60 200 {}
L 4 -60 -20 -60 200 {}
L 4 60 -20 60 200 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=Q dir=in}
L 4 -80 0 -60 0 {}
T {Q} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=QB dir=in}
L 4 -80 20 -60 20 {}
T {QB} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=PHA dir=in}
L 4 -80 40 -60 40 {}
T {PHA} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=PHAB dir=in}
L 4 -80 60 -60 60 {}
T {PHAB} -55 54 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=SP dir=out}
L 4 60 0 80 0 {}
T {SP} 55 -6 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=SPB dir=out}
L 4 60 20 80 20 {}
T {SPB} 55 14 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=SN dir=out}
L 4 60 40 80 40 {}
T {SN} 55 34 0 1 0.2 0.2 {}
B 5 77.5 57.5 82.5 62.5 {name=SNB dir=out}
L 4 60 60 80 60 {}
T {SNB} 55 54 0 1 0.2 0.2 {}
B 5 77.5 77.5 82.5 82.5 {name=XS dir=out}
L 4 60 80 80 80 {}
T {XS} 55 74 0 1 0.2 0.2 {}
B 5 77.5 97.5 82.5 102.5 {name=XSB dir=out}
L 4 60 100 80 100 {}
T {XSB} 55 94 0 1 0.2 0.2 {}
B 5 77.5 117.5 82.5 122.5 {name=XC dir=out}
L 4 60 120 80 120 {}
T {XC} 55 114 0 1 0.2 0.2 {}
B 5 77.5 137.5 82.5 142.5 {name=XCB dir=out}
L 4 60 140 80 140 {}
T {XCB} 55 134 0 1 0.2 0.2 {}
B 5 77.5 157.5 82.5 162.5 {name=VDD dir=inout}
L 4 60 160 80 160 {}
T {VDD} 55 154 0 1 0.2 0.2 {}
B 5 77.5 177.5 82.5 182.5 {name=VSS dir=inout}
L 4 60 180 80 180 {}
T {VSS} 55 174 0 1 0.2 0.2 {}
T {@symname} -55 205 0 0 0.2 0.2 {}
T {@name} -55 -40 0 0 0.2 0.2 {}
