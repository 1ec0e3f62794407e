v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -520 -400 0 0 {name=p1 lab=PD}
C {devices/opin.sym} 2180 -380 1 0 {name=p3 lab=IB_OTA1}
C {devices/opin.sym} 2380 -380 1 0 {name=p4 lab=IB_OTA2}
C {devices/opin.sym} 2580 -380 1 0 {name=p5 lab=IB_OTA3}
C {devices/opin.sym} 2780 -380 1 0 {name=p6 lab=IB_OTA4}
C {devices/opin.sym} 2980 -380 1 0 {name=p7 lab=IB_OTA5}
C {devices/opin.sym} 3180 -380 1 0 {name=p8 lab=IB_CMP1}
C {devices/opin.sym} 3380 -380 1 0 {name=p9 lab=IB_CMP2}
C {devices/opin.sym} 3580 -380 1 0 {name=p10 lab=IB_CMP3}
C {devices/opin.sym} 3780 -380 1 0 {name=p11 lab=IB_CMP4}
C {devices/opin.sym} 3980 -380 1 0 {name=p12 lab=IB_CMP5}
C {devices/opin.sym} 4180 -380 1 0 {name=p13 lab=IB_CMP6}
C {devices/opin.sym} 1860 -400 0 0 {name=p2 lab=BIAS_OK}
C {devices/iopin.sym} -540 -600 0 1 {name=p14 lab=VDD}
C {devices/iopin.sym} -540 -100 0 1 {name=p15 lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 20 -500 0 1 {name=MP1 W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 180 -500 0 0 {name=MP2 W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 180 -300 0 0 {name=MN1 W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 20 -300 0 1 {name=MN2 W=1 L=4 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -160 0 0 {name=RS L=235 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet3_01v8.sym} -180 -500 0 0 {name=MPDP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 380 -300 0 1 {name=MPDN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} -440 -500 0 0 {name=MIPP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} -440 -300 0 0 {name=MIPN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 620 -500 0 0 {name=MSP W=0.42 L=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 620 -300 0 0 {name=MSN W=1 L=4 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 840 -300 0 0 {name=MST W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 840 -160 0 0 {name=MSE W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 1140 -500 0 0 {name=MYP W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 1140 -300 0 0 {name=MYN W=1 L=4 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1160 -160 0 0 {name=RY L=352 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet3_01v8.sym} 1340 -300 0 0 {name=MYR W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VSS}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1560 -500 0 0 {name=MI1P W=0.42 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 1560 -300 0 0 {name=MI1N W=0.42 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 1760 -500 0 0 {name=MI2P W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VDD}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1760 -300 0 0 {name=MI2N W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 2160 -500 0 0 {name=MO1 W=1 L=4 nf=1 mult=2 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 2360 -500 0 0 {name=MO2 W=1 L=4 nf=1 mult=2 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 2560 -500 0 0 {name=MO3 W=1 L=4 nf=1 mult=2 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 2760 -500 0 0 {name=MO4 W=1 L=4 nf=1 mult=2 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 2960 -500 0 0 {name=MO5 W=1 L=4 nf=1 mult=2 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 3160 -500 0 0 {name=MC1 W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 3360 -500 0 0 {name=MC2 W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 3560 -500 0 0 {name=MC3 W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 3760 -500 0 0 {name=MC4 W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 3960 -500 0 0 {name=MC5 W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 4160 -500 0 0 {name=MC6 W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
body=VDD}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 0 -400 3 0 {name=l2 sig_type=std_logic lab=VBP}
C {devices/lab_wire.sym} 200 -400 3 0 {name=l3 sig_type=std_logic lab=VBN}
C {devices/lab_wire.sym} 0 -240 3 0 {name=l4 sig_type=std_logic lab=RS}
C {devices/lab_wire.sym} -360 -400 0 0 {name=l5 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 400 -300 0 1 {name=l6 sig_type=std_logic lab=PD}
C {devices/lab_wire.sym} 640 -400 3 0 {name=l7 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 860 -400 3 1 {name=l8 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 820 -160 0 0 {name=l9 sig_type=std_logic lab=PDB}
C {devices/lab_wire.sym} 860 -230 3 0 {name=l10 sig_type=std_logic lab=ST}
C {devices/lab_pin.sym} 1140 -160 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 -300 0 0 {name=l12 sig_type=std_logic lab=VBN}
C {devices/lab_wire.sym} 1160 -240 3 0 {name=l13 sig_type=std_logic lab=RY}
C {devices/lab_pin.sym} 1320 -300 0 0 {name=l14 sig_type=std_logic lab=X}
C {devices/lab_wire.sym} 1260 -400 0 0 {name=l15 sig_type=std_logic lab=Y}
C {devices/lab_wire.sym} 1660 -400 0 0 {name=l16 sig_type=std_logic lab=YB}
T {MIPP: PD inverter, minimum
size} -480 -666 0 0 0.15 0.15 {}
T {MP1: core PMOS diode, one unit
W/L = 1/4: L = 4 for ro and
matching; every output is a
count of it} -60 -684 0 0 0.15 0.15 {}
T {MP2: core mirror, one unit,
into MN1} 140 -666 0 0 0.15 0.15 {}
T {MPDP: PD: VBP to VDD, every
PMOS of the core and the
outputs off} -220 -675 0 0 0.15 0.15 {}
T {MSP: start-up pull-up, gate on
VBN: strong while the core is
off, near Vt when it runs; L =
16 keeps it under MSN at
ff_hot} 580 -693 0 0 0.15 0.15 {}
T {MYP: BIAS_OK sense: one PMOS
unit, the core current} 1100 -666 0 0 0.15 0.15 {}
T {MI1P: lvt pull-up holds YB
high (BIAS_OK low) from about
0.6 V of supply; L = 2 limits
its leakage at ff_hot} 1520 -684 0 0 0.15 0.15 {}
T {MI2P: weak pull-up} 1720 -657 0 0 0.15 0.15 {}
T {MIPN: PD inverter, minimum
size} -480 -70 0 0 0.15 0.15 {}
T {MN2: K = 4 units over RS: the
current that makes its Vgs
deficit equal I RS} -60 -70 0 0 0.15 0.15 {}
T {RS: high_po 0.35 x 235 um,
about 236 kohm (xhigh_po lost
its temperature coefficient in
ngspice: design review RV4):
0.25 uA a unit at tt, 0.20 to
0.33 uA over the four corners
with the resistor corners
(bias bench)} -60 -35 0 0 0.15 0.15 {}
T {MN1: core NMOS diode, one
unit: moderate inversion at
0.25 uA} 140 -70 0 0 0.15 0.15 {}
T {MPDN: PD: VBN to VSS} 300 -70 0 0 0.15 0.15 {}
T {MSN: two units at VBN: X low
once the core runs} 580 -70 0 0 0.15 0.15 {}
T {MST: start-up injection: pulls
VBP down while X is high} 800 -70 0 0 0.15 0.15 {}
T {MSE: start-up path open in PD
(X is high there)} 800 -44 0 0 0.15 0.15 {}
T {MYN: replica of MN2 over RY =
1.5 RS: sinks less than a unit
at the operating point, more
below about 2/3 of it} 1100 -70 0 0 0.15 0.15 {}
T {RY: 1.5 x RS (352 um): sets
where BIAS_OK rises} 1100 -26 0 0 0.15 0.15 {}
T {MYR: Y low while the start-up
acts (X high: start, PD)} 1300 -70 0 0 0.15 0.15 {}
T {MI1N: weak pull-down: Y must
come near VDD} 1520 -70 0 0 0.15 0.15 {}
T {MI2N: lvt pull-down: BIAS_OK
low while the supply ramps} 1720 -70 0 0 0.15 0.15 {}
T {MO1: 0.5 uA (2 units) into
ota_fc of stage 1} 2120 -300 0 0 0.15 0.15 {}
T {MO2: 0.5 uA (2 units) into
ota_fc of stage 2} 2320 -300 0 0 0.15 0.15 {}
T {MO3: 0.5 uA (2 units) into
ota_fc of stage 3} 2520 -300 0 0 0.15 0.15 {}
T {MO4: 0.5 uA (2 units) into
ota_fc of stage 4} 2720 -300 0 0 0.15 0.15 {}
T {MO5: 0.5 uA (2 units) into
ota_fc of stage 5} 2920 -300 0 0 0.15 0.15 {}
T {MC1: 0.25 uA (1 unit) into
comparator 1} 3120 -300 0 0 0.15 0.15 {}
T {MC2: 0.25 uA (1 unit) into
comparator 2} 3320 -300 0 0 0.15 0.15 {}
T {MC3: 0.25 uA (1 unit) into
comparator 3} 3520 -300 0 0 0.15 0.15 {}
T {MC4: 0.25 uA (1 unit) into
comparator 4} 3720 -300 0 0 0.15 0.15 {}
T {MC5: 0.25 uA (1 unit) into
comparator 5} 3920 -300 0 0 0.15 0.15 {}
T {MC6: 0.25 uA (1 unit) into
comparator 6} 4120 -300 0 0 0.15 0.15 {}
T {bias_cgm: constant-gm (beta-multiplier) bias with start-up, power-down and BIAS_OK.
Core: MP1/MP2 mirror over MN1 (one unit) and MN2 (four units) with RS; in weak-to-moderate inversion the unit current is
about n Vt ln 4 / RS: 0.25 uA at tt. Every current is a count of the unit W/L = 1/4 device: IB_OTA1..5 source 0.5 uA
(2 units), IB_CMP1..6 0.25 uA (1 unit), into the NMOS mirror input of each block.
Start-up: X high while VBN is low (core off) turns MST on, which pulls VBP; once the core runs, MSN (2 units) pulls X low.
BIAS_OK: one PMOS unit against a replica of MN2 with 1.5 x RS pulls Y high only near the operating point (below about
2/3 of it the replica sinks more); Y is held low while X is high. PD = 1: VBP at VDD, VBN at VSS, every PMOS and the
start-up off, BIAS_OK low, no static current. Figures: benches/bias.sp, see the datasheet's bias section.} -520 -1050 0 0 0.3 0.3 {}
N -420 -530 -420 -600 {}
N -420 -270 -420 -100 {}
N -420 -470 -420 -330 {}
N -460 -500 -460 -300 {}
N -460 -400 -520 -400 {}
N 0 -530 0 -600 {}
N 200 -530 200 -600 {}
N 200 -270 200 -100 {}
N 0 -470 0 -330 {}
N 200 -470 200 -330 {}
N 40 -500 160 -500 {}
N 100 -500 100 -440 {}
N 100 -440 0 -440 {}
N 40 -300 160 -300 {}
N 100 -300 100 -360 {}
N 100 -360 200 -360 {}
N 0 -270 0 -190 {}
N 0 -130 0 -100 {}
N -160 -530 -160 -600 {}
N -160 -470 -160 -440 {}
N -160 -440 0 -440 {}
N -420 -400 -240 -400 {}
N -240 -400 -240 -500 {}
N -240 -500 -200 -500 {}
N 360 -270 360 -100 {}
N 360 -330 360 -360 {}
N 360 -360 200 -360 {}
N 640 -530 640 -600 {}
N 640 -270 640 -100 {}
N 640 -470 640 -330 {}
N 600 -500 600 -300 {}
N 200 -420 600 -420 {}
N 640 -360 780 -360 {}
N 780 -360 780 -300 {}
N 780 -300 820 -300 {}
N 860 -270 860 -190 {}
N 860 -130 860 -100 {}
N 860 -330 860 -400 {}
N 1160 -530 1160 -600 {}
N 1160 -470 1160 -330 {}
N 1160 -270 1160 -190 {}
N 1160 -130 1160 -100 {}
N 1360 -270 1360 -100 {}
N 1360 -330 1360 -400 {}
N 1360 -400 1160 -400 {}
N 1580 -530 1580 -600 {}
N 1580 -270 1580 -100 {}
N 1580 -470 1580 -330 {}
N 1540 -500 1540 -300 {}
N 1360 -400 1540 -400 {}
N 1780 -530 1780 -600 {}
N 1780 -270 1780 -100 {}
N 1780 -470 1780 -330 {}
N 1740 -500 1740 -300 {}
N 1580 -400 1740 -400 {}
N 1780 -400 1860 -400 {}
N 100 -500 100 -560 {}
N 1120 -500 1120 -560 {}
N 2180 -530 2180 -600 {}
N 2140 -500 2140 -560 {}
N 2180 -470 2180 -380 {}
N 2380 -530 2380 -600 {}
N 2340 -500 2340 -560 {}
N 2380 -470 2380 -380 {}
N 2580 -530 2580 -600 {}
N 2540 -500 2540 -560 {}
N 2580 -470 2580 -380 {}
N 2780 -530 2780 -600 {}
N 2740 -500 2740 -560 {}
N 2780 -470 2780 -380 {}
N 2980 -530 2980 -600 {}
N 2940 -500 2940 -560 {}
N 2980 -470 2980 -380 {}
N 3180 -530 3180 -600 {}
N 3140 -500 3140 -560 {}
N 3180 -470 3180 -380 {}
N 3380 -530 3380 -600 {}
N 3340 -500 3340 -560 {}
N 3380 -470 3380 -380 {}
N 3580 -530 3580 -600 {}
N 3540 -500 3540 -560 {}
N 3580 -470 3580 -380 {}
N 3780 -530 3780 -600 {}
N 3740 -500 3740 -560 {}
N 3780 -470 3780 -380 {}
N 3980 -530 3980 -600 {}
N 3940 -500 3940 -560 {}
N 3980 -470 3980 -380 {}
N 4180 -530 4180 -600 {}
N 4140 -500 4140 -560 {}
N 4180 -470 4180 -380 {}
N 100 -560 4140 -560 {}
N -420 -600 4180 -600 {}
N -420 -100 1780 -100 {}
N -420 -600 -540 -600 {}
N -420 -100 -540 -100 {}
