v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_cgm: constant-gm (beta-multiplier) bias with start-up, power-down and BIAS_OK.
Core: MP1/MP2 mirror over MN1 (one unit) and MN2 (four units) with RS; in weak-to-moderate inversion the unit current is
about n Vt ln 4 / RS: 0.25 uA at tt. Every current is a count of the unit W/L = 1/4 device: IB_OTA1..5 source 0.5 uA
(2 units), IB_CMP1..6 0.25 uA (1 unit), into the NMOS mirror input of each block.
Start-up: X high while VBN is low (core off) turns MST on, which pulls VBP; once the core runs, MSN (2 units) pulls X low.
BIAS_OK: one PMOS unit against a replica of MN2 with 1.5 x RS pulls Y high only near the operating point (below about
2/3 of it the replica sinks more); Y is held low while X is high. PD = 1: VBP at VDD, VBN at VSS, every PMOS and the
start-up off, BIAS_OK low, no static current. Figures: benches/bias.sp, see the datasheet's bias section.} -800 -1400 0 0 0.3 0.3 {}
C {devices/ipin.sym} -800 -1000 0 0 {name=p1 lab=PD}
C {devices/opin.sym} -800 -970 0 0 {name=p2 lab=IB_OTA1}
C {devices/opin.sym} -800 -940 0 0 {name=p3 lab=IB_OTA2}
C {devices/opin.sym} -800 -910 0 0 {name=p4 lab=IB_OTA3}
C {devices/opin.sym} -800 -880 0 0 {name=p5 lab=IB_OTA4}
C {devices/opin.sym} -800 -850 0 0 {name=p6 lab=IB_OTA5}
C {devices/opin.sym} -800 -820 0 0 {name=p7 lab=IB_CMP1}
C {devices/opin.sym} -800 -790 0 0 {name=p8 lab=IB_CMP2}
C {devices/opin.sym} -800 -760 0 0 {name=p9 lab=IB_CMP3}
C {devices/opin.sym} -800 -730 0 0 {name=p10 lab=IB_CMP4}
C {devices/opin.sym} -800 -700 0 0 {name=p11 lab=IB_CMP5}
C {devices/opin.sym} -800 -670 0 0 {name=p12 lab=IB_CMP6}
C {devices/opin.sym} -800 -640 0 0 {name=p13 lab=BIAS_OK}
C {devices/iopin.sym} -800 -610 0 0 {name=p14 lab=VDD}
C {devices/iopin.sym} -800 -580 0 0 {name=p15 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -400 -1000 0 0 {name=MP1 W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -380 -970 0 0 {name=l1 lab=VBP}
C {devices/lab_pin.sym} -420 -1000 0 0 {name=l2 lab=VBP}
C {devices/lab_pin.sym} -380 -1030 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} -380 -1000 0 0 {name=l4 lab=VDD}
T {core PMOS diode, one unit W/L = 1/4: L = 4 for ro and matching; every output is a count of it} -355 -1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -1000 0 0 {name=MP2 W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 -970 0 0 {name=l5 lab=VBN}
C {devices/lab_pin.sym} 80 -1000 0 0 {name=l6 lab=VBP}
C {devices/lab_pin.sym} 120 -1030 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 120 -1000 0 0 {name=l8 lab=VDD}
T {core mirror, one unit, into MN1} 145 -1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -1000 0 0 {name=MN1 W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -1030 0 0 {name=l9 lab=VBN}
C {devices/lab_pin.sym} 580 -1000 0 0 {name=l10 lab=VBN}
C {devices/lab_pin.sym} 620 -970 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 620 -1000 0 0 {name=l12 lab=VSS}
T {core NMOS diode, one unit: moderate inversion at 0.25 uA} 645 -1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -1000 0 0 {name=MN2 W=1 L=4 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 -1030 0 0 {name=l13 lab=VBP}
C {devices/lab_pin.sym} 1080 -1000 0 0 {name=l14 lab=VBN}
C {devices/lab_pin.sym} 1120 -970 0 0 {name=l15 lab=RS}
C {devices/lab_pin.sym} 1120 -1000 0 0 {name=l16 lab=VSS}
T {K = 4 units over RS: the current that makes its Vgs deficit equal I RS} 1145 -1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 -1000 0 0 {name=RS L=235 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 -1030 0 0 {name=l17 lab=RS}
C {devices/lab_pin.sym} 1600 -970 0 0 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 1580 -1000 0 0 {name=l19 lab=VSS}
T {high_po 0.35 x 235 um, about 236 kohm (xhigh_po lost its temperature coefficient in ngspice: design review RV4): 0.25 uA a unit at tt, 0.20 to 0.33 uA over the four corners with the resistor corners (bias bench)} 1645 -1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -1000 0 0 {name=MPDP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 -970 0 0 {name=l20 lab=VBP}
C {devices/lab_pin.sym} 2080 -1000 0 0 {name=l21 lab=PDB}
C {devices/lab_pin.sym} 2120 -1030 0 0 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 2120 -1000 0 0 {name=l23 lab=VDD}
T {PD: VBP to VDD, every PMOS of the core and the outputs off} 2145 -1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 -800 0 0 {name=MPDN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -380 -830 0 0 {name=l24 lab=VBN}
C {devices/lab_pin.sym} -420 -800 0 0 {name=l25 lab=PD}
C {devices/lab_pin.sym} -380 -770 0 0 {name=l26 lab=VSS}
C {devices/lab_pin.sym} -380 -800 0 0 {name=l27 lab=VSS}
T {PD: VBN to VSS} -355 -845 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -800 0 0 {name=MIPP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 -770 0 0 {name=l28 lab=PDB}
C {devices/lab_pin.sym} 80 -800 0 0 {name=l29 lab=PD}
C {devices/lab_pin.sym} 120 -830 0 0 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 120 -800 0 0 {name=l31 lab=VDD}
T {PD inverter, minimum size} 145 -845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -800 0 0 {name=MIPN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -830 0 0 {name=l32 lab=PDB}
C {devices/lab_pin.sym} 580 -800 0 0 {name=l33 lab=PD}
C {devices/lab_pin.sym} 620 -770 0 0 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 620 -800 0 0 {name=l35 lab=VSS}
T {PD inverter, minimum size} 645 -845 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -800 0 0 {name=MSP W=0.42 L=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 -770 0 0 {name=l36 lab=X}
C {devices/lab_pin.sym} 1080 -800 0 0 {name=l37 lab=VBN}
C {devices/lab_pin.sym} 1120 -830 0 0 {name=l38 lab=VDD}
C {devices/lab_pin.sym} 1120 -800 0 0 {name=l39 lab=VDD}
T {start-up pull-up, gate on VBN: strong while the core is off, near Vt when it runs; L = 16 keeps it under MSN at ff_hot} 1145 -845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -800 0 0 {name=MSN W=1 L=4 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 -830 0 0 {name=l40 lab=X}
C {devices/lab_pin.sym} 1580 -800 0 0 {name=l41 lab=VBN}
C {devices/lab_pin.sym} 1620 -770 0 0 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 1620 -800 0 0 {name=l43 lab=VSS}
T {two units at VBN: X low once the core runs} 1645 -845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -800 0 0 {name=MST W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 -830 0 0 {name=l44 lab=VBP}
C {devices/lab_pin.sym} 2080 -800 0 0 {name=l45 lab=X}
C {devices/lab_pin.sym} 2120 -770 0 0 {name=l46 lab=ST}
C {devices/lab_pin.sym} 2120 -800 0 0 {name=l47 lab=VSS}
T {start-up injection: pulls VBP down while X is high} 2145 -845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 -600 0 0 {name=MSE W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -380 -630 0 0 {name=l48 lab=ST}
C {devices/lab_pin.sym} -420 -600 0 0 {name=l49 lab=PDB}
C {devices/lab_pin.sym} -380 -570 0 0 {name=l50 lab=VSS}
C {devices/lab_pin.sym} -380 -600 0 0 {name=l51 lab=VSS}
T {start-up path open in PD (X is high there)} -355 -645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -600 0 0 {name=MYP W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 -570 0 0 {name=l52 lab=Y}
C {devices/lab_pin.sym} 80 -600 0 0 {name=l53 lab=VBP}
C {devices/lab_pin.sym} 120 -630 0 0 {name=l54 lab=VDD}
C {devices/lab_pin.sym} 120 -600 0 0 {name=l55 lab=VDD}
T {BIAS_OK sense: one PMOS unit, the core current} 145 -645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -600 0 0 {name=MYN W=1 L=4 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -630 0 0 {name=l56 lab=Y}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l57 lab=VBN}
C {devices/lab_pin.sym} 620 -570 0 0 {name=l58 lab=RY}
C {devices/lab_pin.sym} 620 -600 0 0 {name=l59 lab=VSS}
T {replica of MN2 over RY = 1.5 RS: sinks less than a unit at the operating point, more below about 2/3 of it} 645 -645 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 -600 0 0 {name=RY L=352 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 -630 0 0 {name=l60 lab=RY}
C {devices/lab_pin.sym} 1100 -570 0 0 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 1080 -600 0 0 {name=l62 lab=VSS}
T {1.5 x RS (352 um): sets where BIAS_OK rises} 1145 -645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -600 0 0 {name=MYR W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 -630 0 0 {name=l63 lab=Y}
C {devices/lab_pin.sym} 1580 -600 0 0 {name=l64 lab=X}
C {devices/lab_pin.sym} 1620 -570 0 0 {name=l65 lab=VSS}
C {devices/lab_pin.sym} 1620 -600 0 0 {name=l66 lab=VSS}
T {Y low while the start-up acts (X high: start, PD)} 1645 -645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -600 0 0 {name=MI1P W=0.42 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 -570 0 0 {name=l67 lab=YB}
C {devices/lab_pin.sym} 2080 -600 0 0 {name=l68 lab=Y}
C {devices/lab_pin.sym} 2120 -630 0 0 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 2120 -600 0 0 {name=l70 lab=VDD}
T {lvt pull-up holds YB high (BIAS_OK low) from about 0.6 V of supply; L = 2 limits its leakage at ff_hot} 2145 -645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 -400 0 0 {name=MI1N W=0.42 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -380 -430 0 0 {name=l71 lab=YB}
C {devices/lab_pin.sym} -420 -400 0 0 {name=l72 lab=Y}
C {devices/lab_pin.sym} -380 -370 0 0 {name=l73 lab=VSS}
C {devices/lab_pin.sym} -380 -400 0 0 {name=l74 lab=VSS}
T {weak pull-down: Y must come near VDD} -355 -445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -400 0 0 {name=MI2P W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 -370 0 0 {name=l75 lab=BIAS_OK}
C {devices/lab_pin.sym} 80 -400 0 0 {name=l76 lab=YB}
C {devices/lab_pin.sym} 120 -430 0 0 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 120 -400 0 0 {name=l78 lab=VDD}
T {weak pull-up} 145 -445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -400 0 0 {name=MI2N W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -430 0 0 {name=l79 lab=BIAS_OK}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l80 lab=YB}
C {devices/lab_pin.sym} 620 -370 0 0 {name=l81 lab=VSS}
C {devices/lab_pin.sym} 620 -400 0 0 {name=l82 lab=VSS}
T {lvt pull-down: BIAS_OK low while the supply ramps} 645 -445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -400 0 0 {name=MO1 W=1 L=4 nf=1 mult=2 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 -370 0 0 {name=l83 lab=IB_OTA1}
C {devices/lab_pin.sym} 1080 -400 0 0 {name=l84 lab=VBP}
C {devices/lab_pin.sym} 1120 -430 0 0 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 1120 -400 0 0 {name=l86 lab=VDD}
T {0.5 uA (2 units) into ota_fc of stage 1} 1145 -445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -400 0 0 {name=MO2 W=1 L=4 nf=1 mult=2 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 -370 0 0 {name=l87 lab=IB_OTA2}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=l88 lab=VBP}
C {devices/lab_pin.sym} 1620 -430 0 0 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 1620 -400 0 0 {name=l90 lab=VDD}
T {0.5 uA (2 units) into ota_fc of stage 2} 1645 -445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -400 0 0 {name=MO3 W=1 L=4 nf=1 mult=2 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 -370 0 0 {name=l91 lab=IB_OTA3}
C {devices/lab_pin.sym} 2080 -400 0 0 {name=l92 lab=VBP}
C {devices/lab_pin.sym} 2120 -430 0 0 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 2120 -400 0 0 {name=l94 lab=VDD}
T {0.5 uA (2 units) into ota_fc of stage 3} 2145 -445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -200 0 0 {name=MO4 W=1 L=4 nf=1 mult=2 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -380 -170 0 0 {name=l95 lab=IB_OTA4}
C {devices/lab_pin.sym} -420 -200 0 0 {name=l96 lab=VBP}
C {devices/lab_pin.sym} -380 -230 0 0 {name=l97 lab=VDD}
C {devices/lab_pin.sym} -380 -200 0 0 {name=l98 lab=VDD}
T {0.5 uA (2 units) into ota_fc of stage 4} -355 -245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -200 0 0 {name=MO5 W=1 L=4 nf=1 mult=2 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 -170 0 0 {name=l99 lab=IB_OTA5}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l100 lab=VBP}
C {devices/lab_pin.sym} 120 -230 0 0 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 120 -200 0 0 {name=l102 lab=VDD}
T {0.5 uA (2 units) into ota_fc of stage 5} 145 -245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=MC1 W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l103 lab=IB_CMP1}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l104 lab=VBP}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l106 lab=VDD}
T {0.25 uA (1 unit) into comparator 1} 645 -245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -200 0 0 {name=MC2 W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 -170 0 0 {name=l107 lab=IB_CMP2}
C {devices/lab_pin.sym} 1080 -200 0 0 {name=l108 lab=VBP}
C {devices/lab_pin.sym} 1120 -230 0 0 {name=l109 lab=VDD}
C {devices/lab_pin.sym} 1120 -200 0 0 {name=l110 lab=VDD}
T {0.25 uA (1 unit) into comparator 2} 1145 -245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -200 0 0 {name=MC3 W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 -170 0 0 {name=l111 lab=IB_CMP3}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l112 lab=VBP}
C {devices/lab_pin.sym} 1620 -230 0 0 {name=l113 lab=VDD}
C {devices/lab_pin.sym} 1620 -200 0 0 {name=l114 lab=VDD}
T {0.25 uA (1 unit) into comparator 3} 1645 -245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -200 0 0 {name=MC4 W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 -170 0 0 {name=l115 lab=IB_CMP4}
C {devices/lab_pin.sym} 2080 -200 0 0 {name=l116 lab=VBP}
C {devices/lab_pin.sym} 2120 -230 0 0 {name=l117 lab=VDD}
C {devices/lab_pin.sym} 2120 -200 0 0 {name=l118 lab=VDD}
T {0.25 uA (1 unit) into comparator 4} 2145 -245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 0 0 0 {name=MC5 W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -380 30 0 0 {name=l119 lab=IB_CMP5}
C {devices/lab_pin.sym} -420 0 0 0 {name=l120 lab=VBP}
C {devices/lab_pin.sym} -380 -30 0 0 {name=l121 lab=VDD}
C {devices/lab_pin.sym} -380 0 0 0 {name=l122 lab=VDD}
T {0.25 uA (1 unit) into comparator 5} -355 -45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=MC6 W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 30 0 0 {name=l123 lab=IB_CMP6}
C {devices/lab_pin.sym} 80 0 0 0 {name=l124 lab=VBP}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l125 lab=VDD}
C {devices/lab_pin.sym} 120 0 0 0 {name=l126 lab=VDD}
T {0.25 uA (1 unit) into comparator 6} 145 -45 0 0 0.15 0.15 {}
