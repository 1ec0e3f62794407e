v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Stage-1 input sampler and the stage-1 comparator's replica RC (design review DR5).
EN = 1, ENB = 0 closes it. Low-Vt devices: at ss, 1.62 V, -20 C a standard-Vt gate has a dead zone at mid-rail
(420 kohm even at 1/2 um); these give about 19 kohm worst over 0.6..1.2 V, tau with 100 fF about 2 ns (target 20 ns).
Off, the terminals stay 0.6..1.2 V, so both devices sit at |Vgs| >= 0.4 V below threshold and leak little.} -400 -600 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -450 0 0 {name=p1 lab=A}
C {devices/iopin.sym} -400 -420 0 0 {name=p2 lab=B}
C {devices/ipin.sym} -400 -390 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} -400 -360 0 0 {name=p4 lab=ENB}
C {devices/iopin.sym} -400 -330 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 -300 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN W=1 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=A}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=B}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {lvt NMOS 1/0.35: L at the lvt minimum bin; W = 1 puts tau near 2 ns, 10x inside 20 ns, charge injection ~3 fC} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MP W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l5 lab=B}
C {devices/lab_pin.sym} 580 0 0 0 {name=l6 lab=ENB}
C {devices/lab_pin.sym} 620 30 0 0 {name=l7 lab=A}
C {devices/lab_pin.sym} 620 0 0 0 {name=l8 lab=VDD}
T {lvt PMOS 1/0.35: equal W; with the NMOS flat R_on over 0.6..1.2 V, so tau hardly moves with the input} 660 -20 0 0 0.2 0.2 {}
