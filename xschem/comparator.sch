v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 700 -300 0 0 {name=p2 lab=INP}
C {devices/ipin.sym} 1420 -300 0 1 {name=p3 lab=INN}
C {devices/ipin.sym} 3440 -80 0 0 {name=p4 lab=LAT}
C {devices/opin.sym} 4720 -250 0 0 {name=p5 lab=Q}
C {devices/opin.sym} 5680 -250 0 0 {name=p6 lab=QB}
C {devices/ipin.sym} 0 -330 1 0 {name=p1 lab=IBIAS}
C {devices/iopin.sym} -120 -600 0 1 {name=p7 lab=VDD}
C {devices/iopin.sym} -120 -40 0 1 {name=p8 lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} -20 -140 0 0 {name=MB W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 960 -140 0 0 {name=MT1A W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 1160 -140 0 1 {name=MT1B W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 2360 -140 0 0 {name=MT2 W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 140 -140 0 0 {name=MTR W=1.9 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 140 -500 0 0 {name=MPR W=1.6 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 780 -300 0 0 {name=M1A W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 1340 -300 0 1 {name=M1B W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 620 -500 0 0 {name=MP1A W=1.6 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 460 -500 0 0 {name=MP1C W=1.6 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 1500 -500 0 1 {name=MP1B W=1.6 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 1660 -500 0 1 {name=MP1D W=1.6 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 780 -500 0 0 {name=MF1A W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 1340 -500 0 1 {name=MF1B W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 2100 -300 0 0 {name=M2A W=6 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 2660 -300 0 1 {name=M2B W=6 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 1940 -500 0 0 {name=MP2A W=1.6 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 2820 -500 0 1 {name=MP2B W=1.6 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 2100 -500 0 0 {name=MF2A W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 2660 -500 0 1 {name=MF2B W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 3360 -300 0 0 {name=ML1 W=3 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 3600 -300 0 1 {name=ML2 W=3 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 3460 -140 0 0 {name=MLT W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 3400 -400 0 1 {name=ML3 W=1 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 3560 -400 0 0 {name=ML4 W=1 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 3400 -500 0 1 {name=ML5 W=1 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 3560 -500 0 0 {name=ML6 W=1 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 3180 -500 0 0 {name=MR1 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 3780 -500 0 1 {name=MR2 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 3020 -400 0 0 {name=MR3 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 3940 -400 0 1 {name=MR4 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 4440 -500 0 0 {name=MSP1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 4440 -380 0 0 {name=MSP2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 4440 -140 0 0 {name=MSN1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 4640 -140 0 0 {name=MSN2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 5400 -500 0 0 {name=MSP3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 5400 -380 0 0 {name=MSP4 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 5400 -140 0 0 {name=MSN3 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 5600 -140 0 0 {name=MSN4 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 5080 -500 0 0 {name=MIAP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 5080 -140 0 0 {name=MIAN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 4120 -500 0 0 {name=MIBP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 4120 -140 0 0 {name=MIBN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VSS}
C {devices/lab_wire.sym} 160 -250 3 0 {name=l1 sig_type=std_logic lab=VPB}
C {devices/lab_wire.sym} 720 -430 0 1 {name=l2 sig_type=std_logic lab=O1N}
C {devices/lab_wire.sym} 1400 -430 0 0 {name=l3 sig_type=std_logic lab=O1P}
C {devices/lab_wire.sym} 840 -230 0 0 {name=l4 sig_type=std_logic lab=T1}
C {devices/lab_wire.sym} 2040 -430 0 1 {name=l5 sig_type=std_logic lab=O2N}
C {devices/lab_wire.sym} 2720 -430 0 0 {name=l6 sig_type=std_logic lab=O2P}
C {devices/lab_wire.sym} 2160 -230 0 0 {name=l7 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 2680 -300 0 1 {name=l8 sig_type=std_logic lab=O1N}
C {devices/lab_wire.sym} 3280 -455 0 0 {name=l9 sig_type=std_logic lab=OUTA}
C {devices/lab_wire.sym} 3680 -445 0 0 {name=l10 sig_type=std_logic lab=OUTB}
C {devices/lab_wire.sym} 3420 -230 0 0 {name=l11 sig_type=std_logic lab=LT}
C {devices/lab_pin.sym} 3620 -300 0 1 {name=l12 sig_type=std_logic lab=O2N}
C {devices/lab_wire.sym} 3300 -350 0 1 {name=l13 sig_type=std_logic lab=X1}
C {devices/lab_wire.sym} 3660 -350 0 0 {name=l14 sig_type=std_logic lab=X2}
C {devices/lab_pin.sym} 3160 -500 0 0 {name=l15 sig_type=std_logic lab=LAT}
C {devices/lab_pin.sym} 3000 -400 0 0 {name=l16 sig_type=std_logic lab=LAT}
C {devices/lab_pin.sym} 3800 -500 0 1 {name=l17 sig_type=std_logic lab=LAT}
C {devices/lab_pin.sym} 3960 -400 0 1 {name=l18 sig_type=std_logic lab=LAT}
C {devices/lab_wire.sym} 4140 -300 3 0 {name=l19 sig_type=std_logic lab=SBI}
C {devices/lab_pin.sym} 5060 -320 0 0 {name=l20 sig_type=std_logic lab=OUTA}
C {devices/lab_wire.sym} 5100 -300 3 0 {name=l21 sig_type=std_logic lab=SAI}
C {devices/lab_wire.sym} 4460 -440 3 0 {name=l22 sig_type=std_logic lab=QP1}
C {devices/lab_wire.sym} 5420 -440 3 0 {name=l23 sig_type=std_logic lab=QP2}
C {devices/lab_pin.sym} 4600 -320 3 1 {name=l24 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 5560 -320 3 1 {name=l25 sig_type=std_logic lab=Q}
C {devices/lab_wire.sym} -20 -80 0 0 {name=l26 sig_type=std_logic lab=IBIAS}
T {MPR: bleed reference
diode, the PMOS unit:
every bleed source is this
size (the kit's PMOS VT
moves with W); long L
keeps gm/I low} 100 -702 0 0 0.15 0.15 {}
T {MP1C: second bleed unit of
O1N} 420 -666 0 0 0.15 0.15 {}
T {MP1A: bleed unit; with
MP1C 2x MPR = 0.2 uA, 80 %
of the side current; gm/I
well under the pair's} 580 -684 0 0 0.15 0.15 {}
T {MF1A: follower load, 50
nA: sets the output at VDD
- 0.7 V; conductance I/UT
gives the gain} 740 -684 0 0 0.15 0.15 {}
T {MF1B: follower load,
matches MF1A} 1260 -666 0 0 0.15 0.15 {}
T {MP1B: bleed unit of O1P,
matches MP1A} 1420 -666 0 0 0.15 0.15 {}
T {MP1D: second bleed unit of
O1P} 1580 -666 0 0 0.15 0.15 {}
T {MP2A: bleed unit, 1x MPR =
100 nA, 80 % of the side
current} 1900 -675 0 0 0.15 0.15 {}
T {MF2A: follower load, 25 nA} 2060 -657 0 0 0.15 0.15 {}
T {MF2B: follower load,
matches MF2A} 2580 -666 0 0 0.15 0.15 {}
T {MP2B: bleed unit, matches
MP2A} 2740 -666 0 0 0.15 0.15 {}
T {MR3: reset X1: no leftover
charge from the last
decision} 2980 -675 0 0 0.15 0.15 {}
T {MR1: reset OUTA to VDD
while LAT = 0} 3140 -666 0 0 0.15 0.15 {}
T {ML3: cross-coupled NMOS,
regenerates} 3320 -666 0 0 0.15 0.15 {}
T {ML5: cross-coupled PMOS,
holds the decision at the
rails} 3320 -701 0 0 0.15 0.15 {}
T {ML4: cross-coupled NMOS,
matches ML3} 3520 -666 0 0 0.15 0.15 {}
T {ML6: cross-coupled PMOS,
matches ML5} 3520 -692 0 0 0.15 0.15 {}
T {MR2: reset OUTB} 3700 -657 0 0 0.15 0.15 {}
T {MR4: reset X2} 3860 -657 0 0 0.15 0.15 {}
T {MIBP: OUTB buffer, as MIAP} 4080 -657 0 0 0.15 0.15 {}
T {MSP2: NOR pull-up,
feedback, series} 4400 -666 0 0 0.15 0.15 {}
T {MSP1: NOR pull-up (SBI),
series top; 0.84 um drives
the bit driver and
sequencer inputs} 4400 -710 0 0 0.15 0.15 {}
T {MIAP: OUTA buffer, minimum
size: the same load on
OUTA and OUTB whatever the
latch holds} 5040 -684 0 0 0.15 0.15 {}
T {MSP4: NOR pull-up,
feedback, series} 5360 -666 0 0 0.15 0.15 {}
T {MSP3: NOR pull-up (SAI),
mirror of MSP1} 5360 -692 0 0 0.15 0.15 {}
T {MB: mirror input diode,
weak inversion: VGS
0.48..0.64 V leaves the
bias PMOS its headroom} -60 -10 0 0 0.15 0.15 {}
T {MTR: about 0.4x MB (width
effect included) = 100 nA
into the PMOS bleed
reference; sets f = 0.8 of
each side current} 100 -10 0 0 0.15 0.15 {}
T {M1A: input pair, 8 um2
each: sigma(dVT) of the
pair 1.7 mV against the
2.5 mV target; a quarter
of the stage-1 input
capacitance} 740 -10 0 0 0.15 0.15 {}
T {MT1A: stage-1 tail, half:
1x MB; two unit instances
give 0.5 uA without width
effects} 920 -10 0 0 0.15 0.15 {}
T {MT1B: stage-1 tail, other
half} 1080 -10 0 0 0.15 0.15 {}
T {M1B: input pair, matches
M1A} 1260 -10 0 0 0.15 0.15 {}
T {M2A: stage-2 pair, 12 um2:
its offset is divided by
the stage-1 gain} 2060 -10 0 0 0.15 0.15 {}
T {MT2: stage-2 tail, 1x MB =
0.25 uA} 2320 -10 0 0 0.15 0.15 {}
T {M2B: stage-2 pair, matches
M2A} 2580 -10 0 0 0.15 0.15 {}
T {ML1: latch input, 3 um2:
its offset is divided by
the preamp gain; O2P high
pulls OUTA low} 3220 -10 0 0 0.15 0.15 {}
T {MLT: latch tail switch: on
while LAT = 1, no current
once regenerated} 3220 34 0 0 0.15 0.15 {}
T {ML2: latch input, matches
ML1} 3580 -10 0 0 0.15 0.15 {}
T {MIBN: OUTB buffer} 4080 -10 0 0 0.15 0.15 {}
T {MSN1: NOR pull-down (SBI)} 4400 -10 0 0 0.15 0.15 {}
T {MSN2: NOR pull-down,
feedback} 4600 -10 0 0 0.15 0.15 {}
T {MIAN: OUTA buffer} 5040 -10 0 0 0.15 0.15 {}
T {MSN3: NOR pull-down (SAI)} 5360 -10 0 0 0.15 0.15 {}
T {MSN4: NOR pull-down,
feedback} 5560 -10 0 0 0.15 0.15 {}
T {Later-stage comparator (stages 2..5 and CMP6): two-stage preamplifier, StrongARM latch, inverters, NOR SR output latch.
LAT = 0: preamp tracks, latch reset (OUTA = OUTB = VDD, SR holds). LAT rising: decision. LAT is the clock
generator's strobe over the early lead (11 to 17 ns): the bit is written once and held by the SR latch with the
StrongARM reset and its inputs released (design review RV10). Q = 1 when V(INP) > V(INN) at the LAT rising edge;
Q, QB change only at a decision.
IBIAS: 0.25 uA sourced in at tt into the diode MB; tails 2x and 1x, PMOS bleed reference 0.4x.
Preamp stages: NMOS pair; load = PMOS bleed source, strong inversion, 80 % of the side current,
plus an NMOS follower to VDD for the other 20 %: gain about 1/(n (1 - 0.8)) = 3.5 a stage,
output common mode VDD - 0.7 V at every corner. Mismatch-critical devices are single instances.
With IBIAS = 0 every branch is off; the latch and the SR latch have no static path.} -100 -1000 0 0 0.3 0.3 {}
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
N 160 -430 160 -170 {}
N 120 -500 100 -500 {}
N 100 -500 100 -430 {}
N 100 -430 160 -430 {}
N 800 -530 800 -600 {}
N 760 -500 760 -530 {}
N 760 -530 800 -530 {}
N 640 -530 640 -600 {}
N 600 -500 600 -560 {}
N 480 -530 480 -600 {}
N 440 -500 440 -560 {}
N 480 -430 800 -430 {}
N 800 -470 800 -430 {}
N 640 -470 640 -430 {}
N 480 -470 480 -430 {}
N 800 -330 800 -430 {}
N 1320 -530 1320 -600 {}
N 1360 -500 1360 -530 {}
N 1360 -530 1320 -530 {}
N 1480 -530 1480 -600 {}
N 1520 -500 1520 -560 {}
N 1640 -530 1640 -600 {}
N 1680 -500 1680 -560 {}
N 1320 -430 1640 -430 {}
N 1320 -470 1320 -430 {}
N 1480 -470 1480 -430 {}
N 1640 -470 1640 -430 {}
N 1320 -330 1320 -430 {}
N 980 -110 980 -40 {}
N 940 -140 940 -80 {}
N 980 -170 980 -230 {}
N 1140 -110 1140 -40 {}
N 1180 -140 1180 -80 {}
N 1140 -170 1140 -230 {}
N 800 -270 800 -230 {}
N 800 -230 1320 -230 {}
N 1320 -230 1320 -270 {}
N 760 -300 700 -300 {}
N 1360 -300 1420 -300 {}
N 2120 -530 2120 -600 {}
N 2080 -500 2080 -530 {}
N 2080 -530 2120 -530 {}
N 1960 -530 1960 -600 {}
N 1920 -500 1920 -560 {}
N 1960 -430 2120 -430 {}
N 2120 -470 2120 -430 {}
N 1960 -470 1960 -430 {}
N 2120 -330 2120 -430 {}
N 2640 -530 2640 -600 {}
N 2680 -500 2680 -530 {}
N 2680 -530 2640 -530 {}
N 2800 -530 2800 -600 {}
N 2840 -500 2840 -560 {}
N 2640 -430 2800 -430 {}
N 2640 -470 2640 -430 {}
N 2800 -470 2800 -430 {}
N 2640 -330 2640 -430 {}
N 2380 -110 2380 -40 {}
N 2340 -140 2340 -80 {}
N 2380 -170 2380 -230 {}
N 2120 -270 2120 -230 {}
N 2120 -230 2640 -230 {}
N 2640 -230 2640 -270 {}
N 1640 -430 1800 -430 {}
N 1800 -430 1800 -300 {}
N 1800 -300 2080 -300 {}
N 3380 -530 3380 -600 {}
N 3580 -530 3580 -600 {}
N 3380 -470 3380 -430 {}
N 3580 -470 3580 -430 {}
N 3380 -370 3380 -330 {}
N 3580 -370 3580 -330 {}
N 3420 -500 3420 -400 {}
N 3540 -500 3540 -400 {}
N 3380 -455 3540 -455 {}
N 3580 -445 3420 -445 {}
N 3380 -270 3380 -230 {}
N 3380 -230 3580 -230 {}
N 3580 -230 3580 -270 {}
N 3480 -230 3480 -170 {}
N 3480 -110 3480 -40 {}
N 2800 -430 2960 -430 {}
N 2960 -430 2960 -300 {}
N 2960 -300 3340 -300 {}
N 3200 -530 3200 -600 {}
N 3760 -530 3760 -600 {}
N 3040 -430 3040 -600 {}
N 3920 -430 3920 -600 {}
N 3200 -470 3200 -455 {}
N 3200 -455 3380 -455 {}
N 3760 -470 3760 -445 {}
N 3760 -445 3580 -445 {}
N 3040 -370 3040 -350 {}
N 3040 -350 3380 -350 {}
N 3920 -370 3920 -350 {}
N 3920 -350 3580 -350 {}
N 3440 -140 3440 -80 {}
N 4140 -530 4140 -600 {}
N 4140 -110 4140 -40 {}
N 4140 -470 4140 -170 {}
N 4100 -500 4100 -140 {}
N 3760 -445 4100 -445 {}
N 4460 -530 4460 -600 {}
N 4460 -470 4460 -410 {}
N 4460 -350 4460 -250 {}
N 4460 -250 4460 -170 {}
N 4460 -110 4460 -40 {}
N 4660 -110 4660 -40 {}
N 4660 -170 4660 -250 {}
N 4660 -250 4460 -250 {}
N 4420 -500 4380 -500 {}
N 4380 -500 4380 -140 {}
N 4380 -140 4420 -140 {}
N 4420 -380 4420 -320 {}
N 4420 -320 4600 -320 {}
N 4600 -320 4600 -140 {}
N 4600 -140 4620 -140 {}
N 4140 -220 4380 -220 {}
N 5100 -530 5100 -600 {}
N 5100 -110 5100 -40 {}
N 5100 -470 5100 -170 {}
N 5060 -500 5060 -140 {}
N 5420 -530 5420 -600 {}
N 5420 -470 5420 -410 {}
N 5420 -350 5420 -250 {}
N 5420 -250 5420 -170 {}
N 5420 -110 5420 -40 {}
N 5620 -110 5620 -40 {}
N 5620 -170 5620 -250 {}
N 5620 -250 5420 -250 {}
N 5380 -500 5340 -500 {}
N 5340 -500 5340 -140 {}
N 5340 -140 5380 -140 {}
N 5380 -380 5380 -320 {}
N 5380 -320 5560 -320 {}
N 5560 -320 5560 -140 {}
N 5560 -140 5580 -140 {}
N 5100 -220 5340 -220 {}
N 4660 -250 4720 -250 {}
N 5620 -250 5680 -250 {}
N 0 -600 5420 -600 {}
N 0 -40 5620 -40 {}
N 0 -600 -120 -600 {}
N 0 -40 -120 -40 {}
N 120 -560 2840 -560 {}
N -40 -80 2340 -80 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5760 -120 0 0 {name=CQ W=4.4 L=4.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 5760 -150 0 0 {name=l27 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 5760 -90 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4800 -120 0 0 {name=CQB W=4.4 L=4.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 4800 -150 0 0 {name=l29 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 4800 -90 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {CQ, CQB: 4.4 x 4.4 um MIM, about 42 fF
on each held node: the held bit swings
about 68 fC, so the bit driver's and the
sequencer's coupling moves it little, and a
one-step jump of the SR latch is more
charge than ngspice's step-control floor
(chgtol, 10 fC) lets pass unseen (design
failures, item 40); 0.84 um NOR devices
still set it in under 1 ns} 5820 -200 0 0 0.15 0.15 {}
