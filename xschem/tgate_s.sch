v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {General switch: later stages' input samplers, top-plate reset to VCM, OTA output short, 2x2 crossbar.
EN = 1, ENB = 0 closes it. Target R_on x 200 fF <= 100 ns at ss, 1.62 V, -20 C over 0.6..1.2 V (500 kohm).
Minimum low-Vt devices (0.29 um2 of gate) give 46 kohm: the smallest gate that meets it; standard Vt needs
1/2 um at L = 0.15 (0.45 um2) for 420 kohm, too close to the limit. Same devices as tgate_loop, kept a cell of its
own so that either can be resized alone.} -400 -600 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -450 0 0 {name=p1 lab=A}
C {devices/iopin.sym} -400 -420 0 0 {name=p2 lab=B}
C {devices/ipin.sym} -400 -390 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} -400 -360 0 0 {name=p4 lab=ENB}
C {devices/iopin.sym} -400 -330 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 -300 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN W=0.42 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=A}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=B}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {lvt NMOS 0.42/0.35: minimum size; 46 kohm worst at ss_cold as a pair, least charge injection} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MP W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l5 lab=B}
C {devices/lab_pin.sym} 580 0 0 0 {name=l6 lab=ENB}
C {devices/lab_pin.sym} 620 30 0 0 {name=l7 lab=A}
C {devices/lab_pin.sym} 620 0 0 0 {name=l8 lab=VDD}
T {lvt PMOS 0.42/0.35: minimum size} 660 -20 0 0 0.2 0.2 {}
