v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -460 0 0 {name=p5 lab=INP}
C {devices/ipin.sym} 400 -460 0 1 {name=p6 lab=INN}
C {devices/opin.sym} 580 -500 0 1 {name=p8 lab=OUTP}
C {devices/opin.sym} -580 -500 0 0 {name=p7 lab=OUTN}
C {devices/ipin.sym} 2500 -980 0 0 {name=p10 lab=VCM}
C {devices/iopin.sym} -1700 -440 3 0 {name=p3 lab=IBIAS}
C {devices/ipin.sym} 2700 -980 0 0 {name=p11 lab=PHS}
C {devices/ipin.sym} 2900 -980 0 0 {name=p12 lab=PHSB}
C {devices/ipin.sym} 3100 -980 0 0 {name=p13 lab=PHA}
C {devices/ipin.sym} 3300 -980 0 0 {name=p14 lab=PHAB}
C {devices/ipin.sym} 3500 -980 0 0 {name=p15 lab=PRESET}
C {devices/ipin.sym} 3700 -980 0 0 {name=p16 lab=PRESETB}
C {devices/iopin.sym} -2060 -820 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -2060 -200 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} 3100 -410 3 0 {name=p9 lab=VCMC}
C {devices/iopin.sym} -760 -300 0 1 {name=p4 lab=VCMG}
C {sky130_fd_pr/nfet3_01v8.sym} -1720 -300 0 0 {name=MB W=1 L=4 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} -20 -300 0 0 {name=MT W=1 L=4 nf=1 mult=6 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} -320 -460 0 0 {name=M1 W=10 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 320 -460 0 1 {name=M2 W=10 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} -1980 -300 0 1 {name=MBP W=1 L=4 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} -2020 -720 0 0 {name=MPB W=1 L=4 nf=1 mult=2 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 660 -720 0 1 {name=MPP W=1 L=4 nf=1 mult=5 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} -660 -720 0 0 {name=MPN W=1 L=4 nf=1 mult=5 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VDD}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 660 -580 0 1 {name=MPCP W=2 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VDD}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -660 -580 0 0 {name=MPCN W=2 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VDD}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 660 -420 0 1 {name=MNCP W=2 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VSS}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -660 -420 0 0 {name=MNCN W=2 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 660 -300 0 1 {name=MNSP W=1 L=4 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} -660 -300 0 0 {name=MNSN W=1 L=4 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} -1420 -300 0 0 {name=MBC W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VSS}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -1420 -720 0 0 {name=MPCB W=0.42 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} -1120 -720 0 0 {name=MPNB W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} -1120 -300 0 0 {name=MNCB W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2840 -270 0 0 {name=CCP W=3 L=3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3360 -270 0 0 {name=CCN W=3 L=3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -560 2 1 {name=CRP W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3800 -560 2 1 {name=CRN W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2240 -690 0 1 {name=S1PN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VSS}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1960 -690 0 0 {name=S1PP W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VDD}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 3960 -690 0 0 {name=S1NN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VSS}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 4240 -690 0 1 {name=S1NP W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VDD}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2260 -400 0 1 {name=S2P W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VSS}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 3940 -400 0 0 {name=S2N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VSS}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1240 -690 0 1 {name=S3PN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VSS}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 960 -690 0 0 {name=S3PP W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VDD}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 4960 -690 0 0 {name=S3NN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VSS}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 5240 -690 0 1 {name=S3NP W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VDD}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2560 -400 0 1 {name=S4P W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VSS}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 3640 -400 0 0 {name=S4N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VSS}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2980 -120 0 1 {name=S5PN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VSS}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2700 -120 0 0 {name=S5PP W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VDD}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 3220 -120 0 0 {name=S5NN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VSS}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 3500 -120 0 1 {name=S5NP W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VDD}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 3080 -270 0 0 {name=S6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VSS}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1740 -690 0 1 {name=S7PN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VSS}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1460 -690 0 0 {name=S7PP W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VDD}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 4460 -690 0 0 {name=S7NN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VSS}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 4740 -690 0 1 {name=S7NP W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VDD}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1960 -400 0 1 {name=S8P W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VSS}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 4240 -400 0 0 {name=S8N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VSS}
T {PMOS diode, 2 units of W/L = 1/4
at 0.25 uA; the PMOS sources are 5
of the same unit} -1910 -760 0 0 0.15 0.15 {}
T {0.25 uA = 2 units, sets VBP
through the PMOS diode MPB} -2090 -340 0 1 0.15 0.15 {}
T {mirror input, 0.5 uA: 4 units of
W/L = 1/4 (125 nA each); every
mirror ratio is a unit count
(mult), never a width ratio, since
narrow-width Vt shifts spoil W
ratios} -1610 -340 0 0 0.15 0.15 {}
T {PMOS cascode bias diode, lvt W/L =
0.42/4 at 125 nA: at +0.3 V swing
MPP keeps 227 mV or more of Vsd,
the cascode 137 mV or more (ota
bench, four corners)} -1310 -780 0 0 0.15 0.15 {}
T {125 nA = 1 unit for the PMOS
cascode bias} -1310 -340 0 0 0.15 0.15 {}
T {125 nA = 1 PMOS unit (VBP) for the
NMOS cascode bias} -1010 -760 0 0 0.15 0.15 {}
T {NMOS cascode bias diode W/L
= 0.42/8 at 125 nA: Vgs
above the lvt cascode's by
the sink's Vds} -1010 -340 0 0 0.15 0.15 {}
T {PMOS source, as MPP} -550 -744 0 0 0.15 0.15 {}
T {PMOS cascode, as MPCP} -550 -604 0 0 0.15 0.15 {}
T {NMOS cascode, as MNCP} -550 -444 0 0 0.15 0.15 {}
T {NMOS sink, as MNSP} -550 -324 0 0 0.15 0.15 {}
T {PMOS source 0.625 uA = 5/2 x MBP: 0.375 uA
to the input device, 0.25 uA to the cascode
branch; L = 4 for ro} 790 -760 0 0 0.15 0.15 {}
T {PMOS cascode 0.25 uA, lvt W/L = 2/0.5: low
|Vt| lets VCP sit where both MPP and the
cascode keep Vsd at +0.3 V swing} 790 -620 0 0 0.15 0.15 {}
T {NMOS cascode 0.25 uA, lvt W/L = 2/0.5: low
Vgs leaves the sink Vds at -0.3 V swing (189
mV or more, ota bench at four corners)} 790 -460 0 0 0.15 0.15 {}
T {NMOS sink 0.25 uA = 2 units at VCMG = VCMC =
VBN; its gate VCMG is the CMFB control,
joined to VCMC in ota_fc; the two sinks put
84 to 88 fF on VCMG (ota bench, cg_vcmg_ff,
four corners)} 790 -340 0 0 0.15 0.15 {}
T {input pair, 0.375 uA at 37
nA/um: weak inversion, gm/Id
near 25/V; 15 um2 for offset
sigma 0.9 mV (A_VT 3.4 mV um)} -200 -560 0 0 0.15 0.15 {}
T {input pair, as M1 (own
instance for its own mismatch)} 200 -560 0 1 0.15 0.15 {}
T {tail 0.75 uA = 6 units; Vdsat
about 0.1 V; 280 mV headroom
at ss_cold (ota bench,
hr_tail)} 90 -330 0 0 0.15 0.15 {}
C {devices/lab_wire.sym} -1960 -655 0 0 {name=l1 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 680 -720 0 1 {name=l2 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} -40 -300 0 0 {name=l3 sig_type=std_logic lab=IBIAS}
C {devices/lab_wire.sym} -1360 -580 0 0 {name=l4 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 680 -580 0 1 {name=l5 sig_type=std_logic lab=VCP}
C {devices/lab_wire.sym} -1060 -420 0 0 {name=l6 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 680 -420 0 1 {name=l7 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 680 -300 0 1 {name=l8 sig_type=std_logic lab=VCMG}
C {devices/lab_wire.sym} -640 -360 3 0 {name=l9 sig_type=std_logic lab=SN}
C {devices/lab_wire.sym} 640 -360 3 0 {name=l10 sig_type=std_logic lab=SP}
C {devices/lab_wire.sym} -420 -630 0 0 {name=l11 sig_type=std_logic lab=FN}
C {devices/lab_wire.sym} 420 -630 0 1 {name=l12 sig_type=std_logic lab=FP}
C {devices/lab_wire.sym} -120 -390 0 0 {name=l13 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 2840 -190 0 0 {name=l14 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 2840 -50 1 1 {name=l15 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 3000 -120 0 1 {name=l16 sig_type=std_logic lab=PRESET}
C {devices/lab_pin.sym} 2680 -120 0 0 {name=l17 sig_type=std_logic lab=PRESETB}
T {CMFB sense 21 fF; with CR beside it in PHA,
61 fF from the outputs against the sinks' 84
to 88 fF of gate: CM feedback 0.4, CM
crossover 0.75 to 2.3 MHz, CM margin 87.5
deg or more at four corners (ota bench);
more would load the differential output for
margin not needed. Bottom plate (met3) on
the low-impedance output} 2800 -290 0 1 0.15 0.15 {}
T {preset: OUTP to VCM (NMOS
half, lvt: on at 0.9 V with
1.62 V gate drive)} 3020 -30 0 1 0.15 0.15 {}
T {preset: OUTP to VCM (PMOS
half, lvt: |Vt| 0.5 V leaves
0.4 V of drive at 0.9 V)} 2760 -30 0 1 0.15 0.15 {}
C {devices/lab_pin.sym} 2580 -400 0 1 {name=l18 sig_type=std_logic lab=PHA}
T {share: CRP bottom to
VCMC in PHA} 2520 -350 0 1 0.15 0.15 {}
C {devices/lab_pin.sym} 2280 -400 0 1 {name=l19 sig_type=std_logic lab=PHS}
T {refresh: CRP bottom
to VBN in PHS} 2220 -350 0 1 0.15 0.15 {}
C {devices/lab_pin.sym} 1980 -400 0 1 {name=l20 sig_type=std_logic lab=PRESET}
T {preset: CRP bottom
to VBN} 1920 -350 0 1 0.15 0.15 {}
C {devices/lab_pin.sym} 2090 -310 1 1 {name=l21 sig_type=std_logic lab=IBIAS}
T {CMFB refresh 9.5 fF:
corrects 30 % of an error
a cycle; held at its
charge by PRESET} 2380 -610 0 1 0.15 0.15 {}
C {devices/lab_pin.sym} 2260 -690 0 1 {name=l22 sig_type=std_logic lab=PHS}
C {devices/lab_pin.sym} 1940 -690 0 0 {name=l23 sig_type=std_logic lab=PHSB}
T {refresh: CRP top to VCM in
PHS (NMOS half, lvt: on at
0.9 V with 1.62 V gate
drive)} 2220 -530 0 1 0.15 0.15 {}
T {refresh: CRP top to VCM in
PHS (PMOS half, lvt: |Vt|
0.5 V leaves 0.4 V of drive
at 0.9 V)} 1940 -530 0 1 0.15 0.15 {}
C {devices/lab_pin.sym} 1760 -690 0 1 {name=l24 sig_type=std_logic lab=PRESET}
C {devices/lab_pin.sym} 1440 -690 0 0 {name=l25 sig_type=std_logic lab=PRESETB}
T {preset: CRP top to VCM (NMOS
half, lvt: on at 0.9 V with
1.62 V gate drive)} 1720 -530 0 1 0.15 0.15 {}
T {preset: CRP top to VCM (PMOS
half, lvt: |Vt| 0.5 V leaves
0.4 V of drive at 0.9 V)} 1440 -530 0 1 0.15 0.15 {}
C {devices/lab_pin.sym} 1260 -690 0 1 {name=l26 sig_type=std_logic lab=PHA}
C {devices/lab_pin.sym} 940 -690 0 0 {name=l27 sig_type=std_logic lab=PHAB}
T {share: CRP top to OUTP in
PHA (NMOS half, lvt: on at
0.9 V with 1.62 V gate
drive)} 1220 -530 0 1 0.15 0.15 {}
T {share: CRP top to OUTP in
PHA (PMOS half, lvt: |Vt|
0.5 V leaves 0.4 V of drive
at 0.9 V)} 940 -530 0 1 0.15 0.15 {}
C {devices/lab_pin.sym} 1850 -620 1 1 {name=l28 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 1100 -620 1 1 {name=l29 sig_type=std_logic lab=OUTP}
C {devices/lab_wire.sym} 2300 -760 0 1 {name=l30 sig_type=std_logic lab=AP}
C {devices/lab_wire.sym} 2040 -470 0 1 {name=l31 sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} 3360 -190 0 1 {name=l32 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 3360 -50 1 1 {name=l33 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 3200 -120 0 0 {name=l34 sig_type=std_logic lab=PRESET}
C {devices/lab_pin.sym} 3520 -120 0 1 {name=l35 sig_type=std_logic lab=PRESETB}
T {CMFB sense, as CCP} 3400 -290 0 0 0.15 0.15 {}
T {preset: OUTN to VCM (NMOS
half, lvt: on at 0.9 V with
1.62 V gate drive)} 3180 -30 0 0 0.15 0.15 {}
T {preset: OUTN to VCM (PMOS
half, lvt: |Vt| 0.5 V leaves
0.4 V of drive at 0.9 V)} 3440 -30 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3620 -400 0 0 {name=l36 sig_type=std_logic lab=PHA}
T {share: CRN bottom to
VCMC in PHA} 3680 -350 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3920 -400 0 0 {name=l37 sig_type=std_logic lab=PHS}
T {refresh: CRN bottom
to VBN in PHS} 3980 -350 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 4220 -400 0 0 {name=l38 sig_type=std_logic lab=PRESET}
T {preset: CRN bottom
to VBN} 4280 -350 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 4110 -310 1 1 {name=l39 sig_type=std_logic lab=IBIAS}
T {CMFB refresh, as CRP} 3820 -610 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3940 -690 0 0 {name=l40 sig_type=std_logic lab=PHS}
C {devices/lab_pin.sym} 4260 -690 0 1 {name=l41 sig_type=std_logic lab=PHSB}
T {refresh: CRN top to VCM in
PHS (NMOS half, lvt: on at
0.9 V with 1.62 V gate
drive)} 3980 -530 0 0 0.15 0.15 {}
T {refresh: CRN top to VCM in
PHS (PMOS half, lvt: |Vt|
0.5 V leaves 0.4 V of drive
at 0.9 V)} 4260 -530 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 4440 -690 0 0 {name=l42 sig_type=std_logic lab=PRESET}
C {devices/lab_pin.sym} 4760 -690 0 1 {name=l43 sig_type=std_logic lab=PRESETB}
T {preset: CRN top to VCM (NMOS
half, lvt: on at 0.9 V with
1.62 V gate drive)} 4480 -530 0 0 0.15 0.15 {}
T {preset: CRN top to VCM (PMOS
half, lvt: |Vt| 0.5 V leaves
0.4 V of drive at 0.9 V)} 4760 -530 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 4940 -690 0 0 {name=l44 sig_type=std_logic lab=PHA}
C {devices/lab_pin.sym} 5260 -690 0 1 {name=l45 sig_type=std_logic lab=PHAB}
T {share: CRN top to OUTN in
PHA (NMOS half, lvt: on at
0.9 V with 1.62 V gate
drive)} 4980 -530 0 0 0.15 0.15 {}
T {share: CRN top to OUTN in
PHA (PMOS half, lvt: |Vt|
0.5 V leaves 0.4 V of drive
at 0.9 V)} 5260 -530 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 4350 -620 1 1 {name=l46 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 5100 -620 1 1 {name=l47 sig_type=std_logic lab=OUTN}
C {devices/lab_wire.sym} 3900 -760 0 0 {name=l48 sig_type=std_logic lab=AN}
C {devices/lab_wire.sym} 4160 -470 0 0 {name=l49 sig_type=std_logic lab=BN}
C {devices/lab_pin.sym} 3100 -200 1 1 {name=l50 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 3060 -270 0 0 {name=l51 sig_type=std_logic lab=PRESET}
T {preset: VCMC to VBN,
so CC holds VCM - VBN} 3130 -190 0 0 0.15 0.15 {}
T {ota_fc_core: the whole of ota_fc (which joins VCMC and VCMG), fully differential folded-cascode OTA with switched-capacitor CMFB, for the flip-around residue stage.
NMOS input pair (input common mode VCM = 0.9 V), PMOS sources, PMOS and NMOS cascodes, NMOS sinks.
INP up moves OUTP up. IBIAS: 0.5 uA sourced into a diode to VSS; all currents are unit counts of it (1.75 uA without IBIAS,
2.25 uA with it, ota bench at four corners).
CMFB (two-phase): CC from each output to VCMC always, and VCMC on to the sinks' gates VCMG (joined by ota_fc);
CR refreshed between VCM and VBN in PHS and put across CC in PHA, so VCMC - VBN follows the output common mode minus VCM. PRESET (phases low): outputs to VCM,
VCMC and the CR bottoms to VBN, the CR tops to VCM: every CMFB capacitor at its operating charge (design review DR2).
IBIAS = 0: every current source is off, no static path.} -2100 -1180 0 0 0.3 0.3 {}
T {VCMC (the CMFB capacitors) and VCMG (the sink gates) are
ports: ota_fc joins them; the ota bench breaks the common-
mode loop between them with its loop probe (Tian's voltage
and current injection), so that no probe element sits in the
product's cell} -760 -160 0 0 0.15 0.15 {}
N -2000 -820 640 -820 {}
N -2000 -200 640 -200 {}
N -2000 -750 -2000 -820 {}
N -1400 -750 -1400 -820 {}
N -1100 -750 -1100 -820 {}
N -640 -750 -640 -820 {}
N 640 -750 640 -820 {}
N -2000 -270 -2000 -200 {}
N -1700 -270 -1700 -200 {}
N -1400 -270 -1400 -200 {}
N -1100 -270 -1100 -200 {}
N -640 -270 -640 -200 {}
N 640 -270 640 -200 {}
N 0 -270 0 -200 {}
N -2000 -820 -2060 -820 {}
N -2000 -200 -2060 -200 {}
N -2000 -690 -2000 -330 {}
N -2040 -720 -2040 -655 {}
N -2040 -655 -2000 -655 {}
N -2000 -655 -680 -655 {}
N -1140 -720 -1140 -655 {}
N -680 -720 -680 -655 {}
N -1960 -300 -1740 -300 {}
N -1850 -300 -1850 -370 {}
N -1850 -370 -1700 -370 {}
N -1700 -330 -1700 -440 {}
N -1440 -300 -1460 -300 {}
N -1460 -300 -1460 -370 {}
N -1460 -370 -1700 -370 {}
N -1400 -690 -1400 -330 {}
N -1440 -720 -1460 -720 {}
N -1460 -720 -1460 -675 {}
N -1460 -675 -1400 -675 {}
N -1400 -580 -680 -580 {}
N -1100 -690 -1100 -330 {}
N -1140 -300 -1160 -300 {}
N -1160 -300 -1160 -360 {}
N -1160 -360 -1100 -360 {}
N -1100 -420 -680 -420 {}
N -680 -300 -760 -300 {}
N -640 -690 -640 -610 {}
N -640 -550 -640 -450 {}
N -640 -390 -640 -330 {}
N 640 -690 640 -610 {}
N 640 -550 640 -450 {}
N 640 -390 640 -330 {}
N -300 -490 -300 -630 {}
N -300 -630 -640 -630 {}
N 300 -490 300 -630 {}
N 300 -630 640 -630 {}
N -300 -430 -300 -390 {}
N -300 -390 300 -390 {}
N 300 -390 300 -430 {}
N 0 -390 0 -330 {}
N -340 -460 -400 -460 {}
N 340 -460 400 -460 {}
N -640 -500 -580 -500 {}
N 640 -500 580 -500 {}
N 3100 -330 2540 -330 {}
N 2840 -330 2840 -300 {}
N 2960 -150 2720 -150 {}
N 2960 -90 2720 -90 {}
N 2840 -240 2840 -150 {}
N 2840 -90 2840 -50 {}
N 2540 -370 2540 -330 {}
N 2540 -430 2540 -470 {}
N 2540 -470 1940 -470 {}
N 2240 -430 2240 -470 {}
N 1940 -430 1940 -470 {}
N 2240 -370 2240 -310 {}
N 2240 -310 1940 -310 {}
N 1940 -310 1940 -370 {}
N 2400 -530 2400 -470 {}
N 2400 -590 2400 -760 {}
N 2400 -760 1100 -760 {}
N 2220 -720 1980 -720 {}
N 2220 -660 1980 -660 {}
N 2100 -720 2100 -760 {}
N 1720 -720 1480 -720 {}
N 1720 -660 1480 -660 {}
N 1600 -720 1600 -760 {}
N 1220 -720 980 -720 {}
N 1220 -660 980 -660 {}
N 1100 -720 1100 -760 {}
N 2100 -660 2100 -620 {}
N 2100 -620 1600 -620 {}
N 1600 -620 1600 -660 {}
N 1100 -660 1100 -620 {}
N 3100 -330 3660 -330 {}
N 3360 -330 3360 -300 {}
N 3240 -150 3480 -150 {}
N 3240 -90 3480 -90 {}
N 3360 -240 3360 -150 {}
N 3360 -90 3360 -50 {}
N 3660 -370 3660 -330 {}
N 3660 -430 3660 -470 {}
N 3660 -470 4260 -470 {}
N 3960 -430 3960 -470 {}
N 4260 -430 4260 -470 {}
N 3960 -370 3960 -310 {}
N 3960 -310 4260 -310 {}
N 4260 -310 4260 -370 {}
N 3800 -530 3800 -470 {}
N 3800 -590 3800 -760 {}
N 3800 -760 5100 -760 {}
N 3980 -720 4220 -720 {}
N 3980 -660 4220 -660 {}
N 4100 -720 4100 -760 {}
N 4480 -720 4720 -720 {}
N 4480 -660 4720 -660 {}
N 4600 -720 4600 -760 {}
N 4980 -720 5220 -720 {}
N 4980 -660 5220 -660 {}
N 5100 -720 5100 -760 {}
N 4100 -660 4100 -620 {}
N 4100 -620 4600 -620 {}
N 4600 -620 4600 -660 {}
N 5100 -660 5100 -620 {}
N 3100 -300 3100 -330 {}
N 3100 -240 3100 -200 {}
N 3100 -330 3100 -410 {}
