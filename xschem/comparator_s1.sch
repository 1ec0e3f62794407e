v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 1980 -300 0 0 {name=p4 lab=INP}
C {devices/ipin.sym} 2700 -300 0 1 {name=p5 lab=INN}
C {devices/ipin.sym} 2140 -380 0 0 {name=p2 lab=RST}
C {devices/ipin.sym} 2540 -380 0 1 {name=p3 lab=RSTB}
C {devices/ipin.sym} 6160 -80 0 0 {name=p6 lab=LAT}
C {devices/opin.sym} 7440 -250 0 0 {name=p7 lab=Q}
C {devices/opin.sym} 8400 -250 0 0 {name=p8 lab=QB}
C {devices/ipin.sym} 0 -330 1 0 {name=p1 lab=IBIAS}
C {devices/iopin.sym} -120 -600 0 1 {name=p9 lab=VDD}
C {devices/iopin.sym} -120 -40 0 1 {name=p10 lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} -20 -140 0 0 {name=MB W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 2080 -140 0 0 {name=MT1A W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 2240 -140 0 0 {name=MT1B W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 2440 -140 0 1 {name=MT1C W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 2600 -140 0 1 {name=MT1D W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 4680 -140 0 0 {name=MT2A W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 4880 -140 0 1 {name=MT2B W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 140 -140 0 0 {name=MTR W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 140 -500 0 0 {name=MPRA W=1 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 300 -500 0 0 {name=MPRB W=1 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 460 -500 0 0 {name=MPRC W=1 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 620 -500 0 0 {name=MPRD W=1 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 2060 -300 0 0 {name=M1A W=8 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 2620 -300 0 1 {name=M1B W=8 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 1900 -500 0 0 {name=MP1NA W=1 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 1740 -500 0 0 {name=MP1NB W=1 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 1580 -500 0 0 {name=MP1NC W=1 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 1420 -500 0 0 {name=MP1ND W=1 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 1260 -500 0 0 {name=MP1NE W=1 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 1100 -500 0 0 {name=MP1NF W=1 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 940 -500 0 0 {name=MP1NG W=1 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 2780 -500 0 1 {name=MP1PA W=1 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 2940 -500 0 1 {name=MP1PB W=1 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 3100 -500 0 1 {name=MP1PC W=1 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 3260 -500 0 1 {name=MP1PD W=1 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 3420 -500 0 1 {name=MP1PE W=1 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 3580 -500 0 1 {name=MP1PF W=1 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 3740 -500 0 1 {name=MP1PG W=1 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 2060 -500 0 0 {name=MF1A W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 2620 -500 0 1 {name=MF1B W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VSS}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2220 -380 0 0 {name=MS1N W=0.42 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VSS}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2460 -380 2 0 {name=MS1P W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 4500 -300 0 0 {name=M2A W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 5060 -300 0 1 {name=M2B W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 4340 -500 0 0 {name=MP2NA W=1 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 4180 -500 0 0 {name=MP2NB W=1 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 4020 -500 0 0 {name=MP2NC W=1 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 5220 -500 0 1 {name=MP2PA W=1 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 5380 -500 0 1 {name=MP2PB W=1 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 5540 -500 0 1 {name=MP2PC W=1 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 4500 -500 0 0 {name=MF2A W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 5060 -500 0 1 {name=MF2B W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VSS}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 4660 -380 0 0 {name=MS2N W=0.42 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VSS}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 4900 -380 2 0 {name=MS2P W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 6080 -300 0 0 {name=ML1 W=3 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 6320 -300 0 1 {name=ML2 W=3 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 6180 -140 0 0 {name=MLT W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 6120 -400 0 1 {name=ML3 W=1 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 6280 -400 0 0 {name=ML4 W=1 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 6120 -500 0 1 {name=ML5 W=1 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 6280 -500 0 0 {name=ML6 W=1 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 5900 -500 0 0 {name=MR1 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 6500 -500 0 1 {name=MR2 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 5740 -400 0 0 {name=MR3 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 6660 -400 0 1 {name=MR4 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 7800 -500 0 0 {name=MIAP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 7800 -140 0 0 {name=MIAN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 6840 -500 0 0 {name=MIBP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 6840 -140 0 0 {name=MIBN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 7160 -500 0 0 {name=MSP1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 7160 -380 0 0 {name=MSP2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 7160 -140 0 0 {name=MSN1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 7360 -140 0 0 {name=MSN2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 8120 -500 0 0 {name=MSP3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 8120 -380 0 0 {name=MSP4 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 8120 -140 0 0 {name=MSN3 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 8320 -140 0 0 {name=MSN4 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VSS}
C {devices/lab_wire.sym} 160 -250 3 0 {name=l1 sig_type=std_logic lab=VPB}
C {devices/lab_wire.sym} 2000 -430 0 1 {name=l2 sig_type=std_logic lab=O1N}
C {devices/lab_wire.sym} 2680 -430 0 0 {name=l3 sig_type=std_logic lab=O1P}
C {devices/lab_wire.sym} 2120 -230 0 0 {name=l4 sig_type=std_logic lab=T1}
C {devices/lab_wire.sym} 4440 -430 0 1 {name=l5 sig_type=std_logic lab=O2N}
C {devices/lab_wire.sym} 5120 -430 0 0 {name=l6 sig_type=std_logic lab=O2P}
C {devices/lab_wire.sym} 4560 -230 0 0 {name=l7 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 4640 -380 0 0 {name=l8 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 4920 -380 0 1 {name=l9 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 5080 -300 0 1 {name=l10 sig_type=std_logic lab=O1N}
C {devices/lab_wire.sym} 6000 -455 0 0 {name=l11 sig_type=std_logic lab=OUTA}
C {devices/lab_wire.sym} 6400 -445 0 0 {name=l12 sig_type=std_logic lab=OUTB}
C {devices/lab_wire.sym} 6140 -230 0 0 {name=l13 sig_type=std_logic lab=LT}
C {devices/lab_pin.sym} 6340 -300 0 1 {name=l14 sig_type=std_logic lab=O2N}
C {devices/lab_wire.sym} 6020 -350 0 1 {name=l15 sig_type=std_logic lab=X1}
C {devices/lab_wire.sym} 6380 -350 0 0 {name=l16 sig_type=std_logic lab=X2}
C {devices/lab_pin.sym} 5880 -500 0 0 {name=l17 sig_type=std_logic lab=LAT}
C {devices/lab_pin.sym} 5720 -400 0 0 {name=l18 sig_type=std_logic lab=LAT}
C {devices/lab_pin.sym} 6520 -500 0 1 {name=l19 sig_type=std_logic lab=LAT}
C {devices/lab_pin.sym} 6680 -400 0 1 {name=l20 sig_type=std_logic lab=LAT}
C {devices/lab_wire.sym} 6860 -300 3 0 {name=l21 sig_type=std_logic lab=SBI}
C {devices/lab_pin.sym} 7780 -320 0 0 {name=l22 sig_type=std_logic lab=OUTA}
C {devices/lab_wire.sym} 7820 -300 3 0 {name=l23 sig_type=std_logic lab=SAI}
C {devices/lab_wire.sym} 7180 -440 3 0 {name=l24 sig_type=std_logic lab=QP1}
C {devices/lab_wire.sym} 8140 -440 3 0 {name=l25 sig_type=std_logic lab=QP2}
C {devices/lab_pin.sym} 7320 -320 3 1 {name=l26 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 8280 -320 3 1 {name=l27 sig_type=std_logic lab=Q}
C {devices/lab_wire.sym} -20 -80 0 0 {name=l28 sig_type=std_logic lab=IBIAS}
T {MPRA..D: PMOS reference
diode, 4 bleed units in
parallel. The PMOS unit
W/L = 1/10 (62 nA at tt):
strong inversion, gm/I
about 6/V against 28/V of
the pairs, so a bleed's
mismatch counts 1/5 input-
referred; every bleed is
this device, so the ratios
hold at every corner} 100 -747 0 0 0.15 0.15 {}
T {MPRB: PMOS reference unit} 260 -657 0 0 0.15 0.15 {}
T {MPRC: PMOS reference unit} 420 -657 0 0 0.15 0.15 {}
T {MPRD: PMOS reference unit} 580 -657 0 0 0.15 0.15 {}
T {MP1NG: bleed unit of O1N} 900 -657 0 0 0.15 0.15 {}
T {MP1NF: bleed unit of O1N} 1060 -657 0 0 0.15 0.15 {}
T {MP1NE: bleed unit of O1N} 1220 -657 0 0 0.15 0.15 {}
T {MP1ND: bleed unit of O1N} 1380 -657 0 0 0.15 0.15 {}
T {MP1NC: bleed unit of O1N} 1540 -657 0 0 0.15 0.15 {}
T {MP1NB: bleed unit of O1N} 1700 -657 0 0 0.15 0.15 {}
T {MP1NA: bleed unit of O1N;
7 units = 7/8 of the
side's 0.5 uA (f = 7/8),
so the follower carries
1/8 and the first stage's
gain is about 1/(n (1 -
f)) = 7 (6.7..8.1 over the
corners). Each unit its
own instance: they
mismatch on their own} 1860 -738 0 0 0.15 0.15 {}
T {MF1A: follower load, 62 nA
at tt: holds O1N at VDD -
0.7 V (0.92 V at ss_cold,
1.32 V at ff_hot), its
conductance I/UT sets the
gain; 8 um2: its mismatch
is divided by the first
stage's gain} 2020 -720 0 0 0.15 0.15 {}
T {MF1B: follower load,
matches MF1A} 2540 -666 0 0 0.15 0.15 {}
T {MP1PA: bleed unit of O1P;
7 units = 7/8 of the
side's 0.5 uA (f = 7/8),
so the follower carries
1/8 and the first stage's
gain is about 1/(n (1 -
f)) = 7 (6.7..8.1 over the
corners). Each unit its
own instance: they
mismatch on their own} 2700 -738 0 0 0.15 0.15 {}
T {MP1PB: bleed unit of O1P} 2860 -657 0 0 0.15 0.15 {}
T {MP1PC: bleed unit of O1P} 3020 -657 0 0 0.15 0.15 {}
T {MP1PD: bleed unit of O1P} 3180 -657 0 0 0.15 0.15 {}
T {MP1PE: bleed unit of O1P} 3340 -657 0 0 0.15 0.15 {}
T {MP1PF: bleed unit of O1P} 3500 -657 0 0 0.15 0.15 {}
T {MP1PG: bleed unit of O1P} 3660 -657 0 0 0.15 0.15 {}
T {MP2NC: bleed unit of O2N} 3980 -657 0 0 0.15 0.15 {}
T {MP2NB: bleed unit of O2N} 4140 -657 0 0 0.15 0.15 {}
T {MP2NA: bleed unit of O2N;
3 units = 3/4 of the
side's 0.25 uA: gain about
3, fast (the latch input
is a small load)} 4300 -693 0 0 0.15 0.15 {}
T {MF2A: follower load, 62 nA
at tt: O2N at VDD - 0.7 V,
the latch's input common
mode; its mismatch is
divided by both stages'
gain} 4460 -702 0 0 0.15 0.15 {}
T {MF2B: follower load,
matches MF2A} 4980 -666 0 0 0.15 0.15 {}
T {MP2PA: bleed unit of O2P;
3 units = 3/4 of the
side's 0.25 uA: gain about
3, fast (the latch input
is a small load)} 5140 -693 0 0 0.15 0.15 {}
T {MP2PB: bleed unit of O2P} 5300 -657 0 0 0.15 0.15 {}
T {MP2PC: bleed unit of O2P} 5460 -657 0 0 0.15 0.15 {}
T {MR3: reset X1: no leftover
charge from the last
decision} 5700 -675 0 0 0.15 0.15 {}
T {MR1: reset OUTA to VDD
while LAT = 0} 5860 -666 0 0 0.15 0.15 {}
T {ML3: cross-coupled NMOS,
regenerates} 6040 -666 0 0 0.15 0.15 {}
T {ML5: cross-coupled PMOS,
holds the decision at the
rails} 6040 -701 0 0 0.15 0.15 {}
T {ML4: cross-coupled NMOS,
matches ML3} 6240 -666 0 0 0.15 0.15 {}
T {ML6: cross-coupled PMOS,
matches ML5} 6240 -692 0 0 0.15 0.15 {}
T {MR2: reset OUTB} 6420 -657 0 0 0.15 0.15 {}
T {MR4: reset X2} 6580 -657 0 0 0.15 0.15 {}
T {MIBP: OUTB buffer, as MIAP} 6800 -657 0 0 0.15 0.15 {}
T {MSP2: NOR pull-up,
feedback, series} 7120 -666 0 0 0.15 0.15 {}
T {MSP1: NOR pull-up (SBI),
series top; 0.84 um drives
the bit driver and
sequencer inputs} 7120 -710 0 0 0.15 0.15 {}
T {MIAP: OUTA buffer, minimum
size: the same load on
OUTA and OUTB whatever the
latch holds} 7760 -684 0 0 0.15 0.15 {}
T {MSP4: NOR pull-up,
feedback, series} 8080 -666 0 0 0.15 0.15 {}
T {MSP3: NOR pull-up (SAI),
mirror of MSP1} 8080 -692 0 0 0.15 0.15 {}
T {MB: mirror input diode,
the NMOS unit W/L = 4/4
(0.25 uA at tt, 0.18..0.35
uA over the corners from
bias_cgm); weak inversion,
VGS 0.48..0.64 V leaves
the bias PMOS its headroom} -60 -10 0 0 0.15 0.15 {}
T {MTR: 1 unit into the PMOS
reference MPRA..D, 4 in
parallel: each bleed unit
then carries a quarter
unit} 100 -10 0 0 0.15 0.15 {}
T {M1A: input pair, 32 um2
each: sigma(dVT) of the
pair 0.84 mV; weak
inversion for gm/I; its
gate, about 140 fF at a
zero crossing, is most of
the hold capacitance that
fold_s1_hold counts on} 2020 -10 0 0 0.15 0.15 {}
T {MT1A..D: first-stage tail,
4 units = 1.0 uA at tt:
the pair's gm over the 50
fF at O1 lets the first
stage reach 4.7..6.5 times
the held input by LAT, 62
ns after the hold (time
constant 37..49 ns)} 2020 70 0 0 0.15 0.15 {}
T {MS1N: first-stage reset,
shorts O1N to O1P while
RST = PHSE is high: the
preamplifier tracks
nothing and starts each
decision from zero,
whatever the input or the
decision before (no lag,
no overdrive recovery).
lvt at the minimum
0.42/0.35: on at the 0.9 V
output common mode of
ss_cold, and its charge
goes to both sides alike} 2180 -10 0 0 0.15 0.15 {}
T {MT1B: first-stage tail
unit} 2180 124 0 0 0.15 0.15 {}
T {MT1C: first-stage tail
unit} 2360 -10 0 0 0.15 0.15 {}
T {MS1P: first-stage reset,
PMOS half of the
transmission gate} 2360 16 0 0 0.15 0.15 {}
T {MT1D: first-stage tail
unit} 2520 -10 0 0 0.15 0.15 {}
T {M1B: input pair, matches
M1A} 2520 16 0 0 0.15 0.15 {}
T {M2A: second-stage pair, 8
um2: its offset counts 1/5
input-referred (the first
stage's gain at the latch
time); larger would load
O1 and slow the first
stage} 4460 -10 0 0 0.15 0.15 {}
T {MS2N: second-stage reset,
as MS1N: while a full-
scale input is tracked the
first stage's reset leaves
tens of mV, enough to rail
the second stage} 4620 -10 0 0 0.15 0.15 {}
T {MT2A, MT2B: second-stage
tail, 2 units = 0.5 uA} 4620 52 0 0 0.15 0.15 {}
T {MT2B: second-stage tail
unit} 4800 -10 0 0 0.15 0.15 {}
T {MS2P: second-stage reset,
PMOS half} 4800 16 0 0 0.15 0.15 {}
T {M2B: second-stage pair,
matches M2A} 4980 -10 0 0 0.15 0.15 {}
T {ML1: latch input, 3 um2:
its offset is divided by
the preamplifier's gain at
the latch time (13 at
ss_cold to 20 at ff_hot);
O2P high pulls OUTA low} 5940 -10 0 0 0.15 0.15 {}
T {MLT: latch tail switch: on
while LAT = 1, no current
once regenerated} 5940 52 0 0 0.15 0.15 {}
T {ML2: latch input, matches
ML1} 6300 -10 0 0 0.15 0.15 {}
T {MIBN: OUTB buffer} 6800 -10 0 0 0.15 0.15 {}
T {MSN1: NOR pull-down (SBI)} 7120 -10 0 0 0.15 0.15 {}
T {MSN2: NOR pull-down,
feedback} 7320 -10 0 0 0.15 0.15 {}
T {MIAN: OUTA buffer} 7760 -10 0 0 0.15 0.15 {}
T {MSN3: NOR pull-down (SAI)} 8080 -10 0 0 0.15 0.15 {}
T {MSN4: NOR pull-down,
feedback} 8280 -10 0 0 0.15 0.15 {}
T {Stage-1 comparator: reset two-stage preamplifier, StrongARM latch, inverters, NOR SR output latch.
It decides on a held input (fold_s1_hold in fold_stage1 holds it from PHSE falling, the sampling instant).
RST = PHSE: while high, both preamplifier stages are reset (outputs shorted), so nothing of the last input or
decision is kept; when RST falls they amplify the held input from zero, and the sign of their outputs is the
input's from the first instant (two first-order stages starting at rest). LAT = PHA rises 62 ns or more later
(early lead and non-overlap): the latch decides on 13 to 20 times the input; LAT = 0 resets it and the SR latch holds.
Q = 1 when V(INP) > V(INN). Preamplifier loads: PMOS bleed units (strong inversion, low gm/I) carry most of each
side's current, an NMOS follower to VDD the rest: gain 1/(n (1 - f)), output common mode VDD - 0.7 V at every corner.
Current: 8 units of IBIAS (2.0 uA at tt, 1.4 uA at ss_cold, 2.9 uA at ff_hot). With IBIAS = 0 every branch is off;
the latch and the SR latch have no static path. Mismatch-critical devices are single instances.} -100 -1150 0 0 0.3 0.3 {}
T {Bias: IBIAS into the unit diode; every NMOS current is a
count of the unit, every bleed a count of a quarter unit} -60 -880 0 0 0.2 0.2 {}
T {First stage: NMOS pair, loads of bleed units (7/8 of the
side current) and an NMOS follower (1/8); reset while PHSE
is high} 1280 -880 0 0 0.2 0.2 {}
T {Second stage: as the first, bleed 3/4 of the side current;
reset with the first} 4220 -880 0 0 0.2 0.2 {}
T {StrongARM latch: reset while LAT = 0, decides as LAT rises} 5740 -880 0 0 0.2 0.2 {}
T {Latch buffers and NOR SR output latch: Q, QB change only at
a decision} 6800 -880 0 0 0.2 0.2 {}
N 0 -110 0 -40 {}
N -40 -140 -40 -80 {}
N -40 -140 -60 -140 {}
N -60 -140 -60 -200 {}
N -60 -200 0 -200 {}
N 0 -170 0 -330 {}
N 160 -110 160 -40 {}
N 120 -140 120 -80 {}
N 160 -530 160 -600 {}
N 120 -500 120 -560 {}
N 160 -470 160 -430 {}
N 320 -530 320 -600 {}
N 280 -500 280 -560 {}
N 320 -470 320 -430 {}
N 480 -530 480 -600 {}
N 440 -500 440 -560 {}
N 480 -470 480 -430 {}
N 640 -530 640 -600 {}
N 600 -500 600 -560 {}
N 640 -470 640 -430 {}
N 160 -430 640 -430 {}
N 160 -430 160 -170 {}
N 120 -500 100 -500 {}
N 100 -500 100 -430 {}
N 100 -430 160 -430 {}
N 2080 -530 2080 -600 {}
N 2040 -500 2040 -530 {}
N 2040 -530 2080 -530 {}
N 1920 -530 1920 -600 {}
N 1880 -500 1880 -560 {}
N 1760 -530 1760 -600 {}
N 1720 -500 1720 -560 {}
N 1600 -530 1600 -600 {}
N 1560 -500 1560 -560 {}
N 1440 -530 1440 -600 {}
N 1400 -500 1400 -560 {}
N 1280 -530 1280 -600 {}
N 1240 -500 1240 -560 {}
N 1120 -530 1120 -600 {}
N 1080 -500 1080 -560 {}
N 960 -530 960 -600 {}
N 920 -500 920 -560 {}
N 960 -430 2080 -430 {}
N 2080 -470 2080 -430 {}
N 1920 -470 1920 -430 {}
N 1760 -470 1760 -430 {}
N 1600 -470 1600 -430 {}
N 1440 -470 1440 -430 {}
N 1280 -470 1280 -430 {}
N 1120 -470 1120 -430 {}
N 960 -470 960 -430 {}
N 2080 -330 2080 -430 {}
N 2600 -530 2600 -600 {}
N 2640 -500 2640 -530 {}
N 2640 -530 2600 -530 {}
N 2760 -530 2760 -600 {}
N 2800 -500 2800 -560 {}
N 2920 -530 2920 -600 {}
N 2960 -500 2960 -560 {}
N 3080 -530 3080 -600 {}
N 3120 -500 3120 -560 {}
N 3240 -530 3240 -600 {}
N 3280 -500 3280 -560 {}
N 3400 -530 3400 -600 {}
N 3440 -500 3440 -560 {}
N 3560 -530 3560 -600 {}
N 3600 -500 3600 -560 {}
N 3720 -530 3720 -600 {}
N 3760 -500 3760 -560 {}
N 2600 -430 3720 -430 {}
N 2600 -470 2600 -430 {}
N 2760 -470 2760 -430 {}
N 2920 -470 2920 -430 {}
N 3080 -470 3080 -430 {}
N 3240 -470 3240 -430 {}
N 3400 -470 3400 -430 {}
N 3560 -470 3560 -430 {}
N 3720 -470 3720 -430 {}
N 2600 -330 2600 -430 {}
N 2100 -110 2100 -40 {}
N 2060 -140 2060 -80 {}
N 2100 -170 2100 -230 {}
N 2260 -110 2260 -40 {}
N 2220 -140 2220 -80 {}
N 2260 -170 2260 -230 {}
N 2420 -110 2420 -40 {}
N 2460 -140 2460 -80 {}
N 2420 -170 2420 -230 {}
N 2580 -110 2580 -40 {}
N 2620 -140 2620 -80 {}
N 2580 -170 2580 -230 {}
N 2080 -270 2080 -230 {}
N 2080 -230 2600 -230 {}
N 2600 -230 2600 -270 {}
N 2240 -410 2440 -410 {}
N 2240 -350 2440 -350 {}
N 2240 -430 2240 -410 {}
N 2440 -350 2520 -350 {}
N 2520 -350 2520 -430 {}
N 2520 -430 2600 -430 {}
N 2080 -430 2240 -430 {}
N 2200 -380 2140 -380 {}
N 2480 -380 2540 -380 {}
N 2040 -300 1980 -300 {}
N 2640 -300 2700 -300 {}
N 4520 -530 4520 -600 {}
N 4480 -500 4480 -530 {}
N 4480 -530 4520 -530 {}
N 4360 -530 4360 -600 {}
N 4320 -500 4320 -560 {}
N 4200 -530 4200 -600 {}
N 4160 -500 4160 -560 {}
N 4040 -530 4040 -600 {}
N 4000 -500 4000 -560 {}
N 4040 -430 4520 -430 {}
N 4520 -470 4520 -430 {}
N 4360 -470 4360 -430 {}
N 4200 -470 4200 -430 {}
N 4040 -470 4040 -430 {}
N 4520 -330 4520 -430 {}
N 5040 -530 5040 -600 {}
N 5080 -500 5080 -530 {}
N 5080 -530 5040 -530 {}
N 5200 -530 5200 -600 {}
N 5240 -500 5240 -560 {}
N 5360 -530 5360 -600 {}
N 5400 -500 5400 -560 {}
N 5520 -530 5520 -600 {}
N 5560 -500 5560 -560 {}
N 5040 -430 5520 -430 {}
N 5040 -470 5040 -430 {}
N 5200 -470 5200 -430 {}
N 5360 -470 5360 -430 {}
N 5520 -470 5520 -430 {}
N 5040 -330 5040 -430 {}
N 4700 -110 4700 -40 {}
N 4660 -140 4660 -80 {}
N 4700 -170 4700 -230 {}
N 4860 -110 4860 -40 {}
N 4900 -140 4900 -80 {}
N 4860 -170 4860 -230 {}
N 4520 -270 4520 -230 {}
N 4520 -230 5040 -230 {}
N 5040 -230 5040 -270 {}
N 4680 -410 4880 -410 {}
N 4680 -350 4880 -350 {}
N 4680 -430 4680 -410 {}
N 4880 -350 4960 -350 {}
N 4960 -350 4960 -430 {}
N 4960 -430 5040 -430 {}
N 4520 -430 4680 -430 {}
N 3720 -430 3880 -430 {}
N 3880 -430 3880 -300 {}
N 3880 -300 4480 -300 {}
N 6100 -530 6100 -600 {}
N 6300 -530 6300 -600 {}
N 6100 -470 6100 -430 {}
N 6300 -470 6300 -430 {}
N 6100 -370 6100 -330 {}
N 6300 -370 6300 -330 {}
N 6140 -500 6140 -400 {}
N 6260 -500 6260 -400 {}
N 6100 -455 6260 -455 {}
N 6300 -445 6140 -445 {}
N 6100 -270 6100 -230 {}
N 6100 -230 6300 -230 {}
N 6300 -230 6300 -270 {}
N 6200 -230 6200 -170 {}
N 6200 -110 6200 -40 {}
N 5520 -430 5680 -430 {}
N 5680 -430 5680 -300 {}
N 5680 -300 6060 -300 {}
N 5920 -530 5920 -600 {}
N 6480 -530 6480 -600 {}
N 5760 -430 5760 -600 {}
N 6640 -430 6640 -600 {}
N 5920 -470 5920 -455 {}
N 5920 -455 6100 -455 {}
N 6480 -470 6480 -445 {}
N 6480 -445 6300 -445 {}
N 5760 -370 5760 -350 {}
N 5760 -350 6100 -350 {}
N 6640 -370 6640 -350 {}
N 6640 -350 6300 -350 {}
N 6160 -140 6160 -80 {}
N 6860 -530 6860 -600 {}
N 6860 -110 6860 -40 {}
N 6860 -470 6860 -170 {}
N 6820 -500 6820 -140 {}
N 6480 -445 6820 -445 {}
N 7180 -530 7180 -600 {}
N 7180 -470 7180 -410 {}
N 7180 -350 7180 -250 {}
N 7180 -250 7180 -170 {}
N 7180 -110 7180 -40 {}
N 7380 -110 7380 -40 {}
N 7380 -170 7380 -250 {}
N 7380 -250 7180 -250 {}
N 7140 -500 7100 -500 {}
N 7100 -500 7100 -140 {}
N 7100 -140 7140 -140 {}
N 7140 -380 7140 -320 {}
N 7140 -320 7320 -320 {}
N 7320 -320 7320 -140 {}
N 7320 -140 7340 -140 {}
N 6860 -220 7100 -220 {}
N 7820 -530 7820 -600 {}
N 7820 -110 7820 -40 {}
N 7820 -470 7820 -170 {}
N 7780 -500 7780 -140 {}
N 8140 -530 8140 -600 {}
N 8140 -470 8140 -410 {}
N 8140 -350 8140 -250 {}
N 8140 -250 8140 -170 {}
N 8140 -110 8140 -40 {}
N 8340 -110 8340 -40 {}
N 8340 -170 8340 -250 {}
N 8340 -250 8140 -250 {}
N 8100 -500 8060 -500 {}
N 8060 -500 8060 -140 {}
N 8060 -140 8100 -140 {}
N 8100 -380 8100 -320 {}
N 8100 -320 8280 -320 {}
N 8280 -320 8280 -140 {}
N 8280 -140 8300 -140 {}
N 7820 -220 8060 -220 {}
N 7380 -250 7440 -250 {}
N 8340 -250 8400 -250 {}
N 0 -600 8140 -600 {}
N 0 -40 8340 -40 {}
N 0 -600 -120 -600 {}
N 0 -40 -120 -40 {}
N 120 -560 5560 -560 {}
N -40 -80 4900 -80 {}
