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
L 4 -60 300 60 300 {}
L 4 -60 -20 -60 300 {}
L 4 60 -20 60 300 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=PD dir=in}
L 4 -80 0 -60 0 {}
T {PD} -55 -6 0 0 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=IB_OTA1 dir=out}
L 4 60 20 80 20 {}
T {IB_OTA1} 55 14 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=IB_OTA2 dir=out}
L 4 60 40 80 40 {}
T {IB_OTA2} 55 34 0 1 0.2 0.2 {}
B 5 77.5 57.5 82.5 62.5 {name=IB_OTA3 dir=out}
L 4 60 60 80 60 {}
T {IB_OTA3} 55 54 0 1 0.2 0.2 {}
B 5 77.5 77.5 82.5 82.5 {name=IB_OTA4 dir=out}
L 4 60 80 80 80 {}
T {IB_OTA4} 55 74 0 1 0.2 0.2 {}
B 5 77.5 97.5 82.5 102.5 {name=IB_OTA5 dir=out}
L 4 60 100 80 100 {}
T {IB_OTA5} 55 94 0 1 0.2 0.2 {}
B 5 77.5 117.5 82.5 122.5 {name=IB_CMP1 dir=out}
L 4 60 120 80 120 {}
T {IB_CMP1} 55 114 0 1 0.2 0.2 {}
B 5 77.5 137.5 82.5 142.5 {name=IB_CMP2 dir=out}
L 4 60 140 80 140 {}
T {IB_CMP2} 55 134 0 1 0.2 0.2 {}
B 5 77.5 157.5 82.5 162.5 {name=IB_CMP3 dir=out}
L 4 60 160 80 160 {}
T {IB_CMP3} 55 154 0 1 0.2 0.2 {}
B 5 77.5 177.5 82.5 182.5 {name=IB_CMP4 dir=out}
L 4 60 180 80 180 {}
T {IB_CMP4} 55 174 0 1 0.2 0.2 {}
B 5 77.5 197.5 82.5 202.5 {name=IB_CMP5 dir=out}
L 4 60 200 80 200 {}
T {IB_CMP5} 55 194 0 1 0.2 0.2 {}
B 5 77.5 217.5 82.5 222.5 {name=IB_CMP6 dir=out}
L 4 60 220 80 220 {}
T {IB_CMP6} 55 214 0 1 0.2 0.2 {}
B 5 77.5 237.5 82.5 242.5 {name=BIAS_OK dir=out}
L 4 60 240 80 240 {}
T {BIAS_OK} 55 234 0 1 0.2 0.2 {}
B 5 77.5 257.5 82.5 262.5 {name=VDD dir=inout}
L 4 60 260 80 260 {}
T {VDD} 55 254 0 1 0.2 0.2 {}
B 5 77.5 277.5 82.5 282.5 {name=VSS dir=inout}
L 4 60 280 80 280 {}
T {VSS} 55 274 0 1 0.2 0.2 {}
T {@symname} -55 305 0 0 0.2 0.2 {}
T {@name} -55 -40 0 0 0.2 0.2 {}
