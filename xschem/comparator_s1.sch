v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Stage-1 comparator: reset two-stage preamplifier, StrongARM latch, inverters, NOR SR output latch.
It decides on a held input (fold_s1_hold in fold_stage1 holds it from PHSE falling, the sampling instant).
RST = PHSE: while high, both preamplifier stages are reset (outputs shorted), so nothing of the last input or
decision is kept; when RST falls they amplify the held input from zero, and the sign of their outputs is the
input's from the first instant (two first-order stages starting at rest). LAT = PHA rises 62 ns or more later
(early lead and non-overlap): the latch decides on 13 to 20 times the input; LAT = 0 resets it and the SR latch holds.
Q = 1 when V(INP) > V(INN). Preamplifier loads: PMOS bleed units (strong inversion, low gm/I) carry most of each
side's current, an NMOS follower to VDD the rest: gain 1/(n (1 - f)), output common mode VDD - 0.7 V at every corner.
Current: 8 units of IBIAS (2.0 uA at tt, 1.4 uA at ss_cold, 2.9 uA at ff_hot). With IBIAS = 0 every branch is off;
the latch and the SR latch have no static path. Mismatch-critical devices are single instances.} -600 -1100 0 0 0.3 0.3 {}
C {devices/ipin.sym} -600 -700 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -600 -670 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -600 -640 0 0 {name=p3 lab=RST}
C {devices/ipin.sym} -600 -610 0 0 {name=p4 lab=RSTB}
C {devices/ipin.sym} -600 -580 0 0 {name=p5 lab=LAT}
C {devices/opin.sym} -600 -550 0 0 {name=p6 lab=Q}
C {devices/opin.sym} -600 -520 0 0 {name=p7 lab=QB}
C {devices/ipin.sym} -600 -490 0 0 {name=p8 lab=IBIAS}
C {devices/iopin.sym} -600 -460 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -600 -430 0 0 {name=p10 lab=VSS}
T {Bias: IBIAS into the unit diode; every NMOS current is a count of the unit, every bleed a count of a quarter unit} -600 -150 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MB: mirror input diode, the NMOS unit W/L = 4/4 (0.25 uA at
tt, 0.18..0.35 uA over the corners from bias_cgm); weak
inversion, VGS 0.48..0.64 V leaves the bias PMOS its headroom} 45 -40 0 0 0.13 0.13 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=IBIAS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=IBIAS}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MT1A W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MT1A..D: first-stage tail, 4 units = 1.0 uA at tt: the pair's
gm over the 50 fF at O1 lets the first stage reach 4.7..6.5
times the held input by LAT, 62 ns after the hold (time
constant 37..49 ns)} 545 -40 0 0 0.13 0.13 {}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l5 lab=T1}
C {devices/lab_pin.sym} 480 0 0 0 {name=l6 lab=IBIAS}
C {devices/lab_pin.sym} 520 30 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 520 0 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MT1B W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MT1B: first-stage tail unit} 1045 -40 0 0 0.13 0.13 {}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l9 lab=T1}
C {devices/lab_pin.sym} 980 0 0 0 {name=l10 lab=IBIAS}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MT1C W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MT1C: first-stage tail unit} 1545 -40 0 0 0.13 0.13 {}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l13 lab=T1}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l14 lab=IBIAS}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MT1D W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MT1D: first-stage tail unit} 2045 -40 0 0 0.13 0.13 {}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l17 lab=T1}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l18 lab=IBIAS}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2500 0 0 0 {name=MT2A W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MT2A, MT2B: second-stage tail, 2 units = 0.5 uA} 2545 -40 0 0 0.13 0.13 {}
C {devices/lab_pin.sym} 2520 -30 0 0 {name=l21 lab=T2}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l22 lab=IBIAS}
C {devices/lab_pin.sym} 2520 30 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 2520 0 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 0 0 0 {name=MT2B W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MT2B: second-stage tail unit} 3045 -40 0 0 0.13 0.13 {}
C {devices/lab_pin.sym} 3020 -30 0 0 {name=l25 lab=T2}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l26 lab=IBIAS}
C {devices/lab_pin.sym} 3020 30 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 3020 0 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3500 0 0 0 {name=MTR W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MTR: 1 unit into the PMOS reference MPRA..D, 4 in parallel:
each bleed unit then carries a quarter unit} 3545 -40 0 0 0.13 0.13 {}
C {devices/lab_pin.sym} 3520 -30 0 0 {name=l29 lab=VPB}
C {devices/lab_pin.sym} 3480 0 0 0 {name=l30 lab=IBIAS}
C {devices/lab_pin.sym} 3520 30 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 3520 0 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 330 0 0 {name=MPRA W=1 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MPRA..D: PMOS reference diode, 4 bleed units in parallel. The
PMOS unit W/L = 1/10 (62 nA at tt): strong inversion, gm/I
about 6/V against 28/V of the pairs, so a bleed's mismatch
counts 1/5 input-referred; every bleed is this device, so the
ratios hold at every corner} 45 290 0 0 0.13 0.13 {}
C {devices/lab_pin.sym} 20 360 0 0 {name=l33 lab=VPB}
C {devices/lab_pin.sym} -20 330 0 0 {name=l34 lab=VPB}
C {devices/lab_pin.sym} 20 300 0 0 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 20 330 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 330 0 0 {name=MPRB W=1 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MPRB: PMOS reference unit} 545 290 0 0 0.13 0.13 {}
C {devices/lab_pin.sym} 520 360 0 0 {name=l37 lab=VPB}
C {devices/lab_pin.sym} 480 330 0 0 {name=l38 lab=VPB}
C {devices/lab_pin.sym} 520 300 0 0 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 520 330 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 330 0 0 {name=MPRC W=1 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MPRC: PMOS reference unit} 1045 290 0 0 0.13 0.13 {}
C {devices/lab_pin.sym} 1020 360 0 0 {name=l41 lab=VPB}
C {devices/lab_pin.sym} 980 330 0 0 {name=l42 lab=VPB}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 330 0 0 {name=MPRD W=1 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MPRD: PMOS reference unit} 1545 290 0 0 0.13 0.13 {}
C {devices/lab_pin.sym} 1520 360 0 0 {name=l45 lab=VPB}
C {devices/lab_pin.sym} 1480 330 0 0 {name=l46 lab=VPB}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l48 lab=VDD}
T {First stage: NMOS pair, loads of bleed units (7/8 of the side current) and an NMOS follower (1/8); reset while PHSE is high} -600 910 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1060 0 0 {name=M1A W=8 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {M1A: input pair, 32 um2 each: sigma(dVT) of the pair 0.84 mV;
weak inversion for gm/I; its gate, about 140 fF at a zero
crossing, is most of the hold capacitance that fold_s1_hold
counts on} 45 1020 0 0 0.13 0.13 {}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l49 lab=O1N}
C {devices/lab_pin.sym} -20 1060 0 0 {name=l50 lab=INP}
C {devices/lab_pin.sym} 20 1090 0 0 {name=l51 lab=T1}
C {devices/lab_pin.sym} 20 1060 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 1060 0 0 {name=M1B W=8 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {M1B: input pair, matches M1A} 545 1020 0 0 0.13 0.13 {}
C {devices/lab_pin.sym} 520 1030 0 0 {name=l53 lab=O1P}
C {devices/lab_pin.sym} 480 1060 0 0 {name=l54 lab=INN}
C {devices/lab_pin.sym} 520 1090 0 0 {name=l55 lab=T1}
C {devices/lab_pin.sym} 520 1060 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1060 0 0 {name=MP1NA W=1 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MP1NA: bleed unit of O1N; 7 units = 7/8 of the side's 0.5 uA
(f = 7/8), so the follower carries 1/8 and the first stage's
gain is about 1/(n (1 - f)) = 7 (6.7..8.1 over the corners).
Each unit its own instance: they mismatch on their own} 1045 1020 0 0 0.13 0.13 {}
C {devices/lab_pin.sym} 1020 1090 0 0 {name=l57 lab=O1N}
C {devices/lab_pin.sym} 980 1060 0 0 {name=l58 lab=VPB}
C {devices/lab_pin.sym} 1020 1030 0 0 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 1020 1060 0 0 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1060 0 0 {name=MP1NB W=1 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MP1NB: bleed unit of O1N} 1545 1020 0 0 0.13 0.13 {}
C {devices/lab_pin.sym} 1520 1090 0 0 {name=l61 lab=O1N}
C {devices/lab_pin.sym} 1480 1060 0 0 {name=l62 lab=VPB}
C {devices/lab_pin.sym} 1520 1030 0 0 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 1520 1060 0 0 {name=l64 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1060 0 0 {name=MP1NC W=1 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MP1NC: bleed unit of O1N} 2045 1020 0 0 0.13 0.13 {}
C {devices/lab_pin.sym} 2020 1090 0 0 {name=l65 lab=O1N}
C {devices/lab_pin.sym} 1980 1060 0 0 {name=l66 lab=VPB}
C {devices/lab_pin.sym} 2020 1030 0 0 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 2020 1060 0 0 {name=l68 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2500 1060 0 0 {name=MP1ND W=1 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MP1ND: bleed unit of O1N} 2545 1020 0 0 0.13 0.13 {}
C {devices/lab_pin.sym} 2520 1090 0 0 {name=l69 lab=O1N}
C {devices/lab_pin.sym} 2480 1060 0 0 {name=l70 lab=VPB}
C {devices/lab_pin.sym} 2520 1030 0 0 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 2520 1060 0 0 {name=l72 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1060 0 0 {name=MP1NE W=1 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MP1NE: bleed unit of O1N} 3045 1020 0 0 0.13 0.13 {}
C {devices/lab_pin.sym} 3020 1090 0 0 {name=l73 lab=O1N}
C {devices/lab_pin.sym} 2980 1060 0 0 {name=l74 lab=VPB}
C {devices/lab_pin.sym} 3020 1030 0 0 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 3020 1060 0 0 {name=l76 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3500 1060 0 0 {name=MP1NF W=1 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MP1NF: bleed unit of O1N} 3545 1020 0 0 0.13 0.13 {}
C {devices/lab_pin.sym} 3520 1090 0 0 {name=l77 lab=O1N}
C {devices/lab_pin.sym} 3480 1060 0 0 {name=l78 lab=VPB}
C {devices/lab_pin.sym} 3520 1030 0 0 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 3520 1060 0 0 {name=l80 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 1390 0 0 {name=MP1NG W=1 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MP1NG: bleed unit of O1N} 45 1350 0 0 0.13 0.13 {}
C {devices/lab_pin.sym} 20 1420 0 0 {name=l81 lab=O1N}
C {devices/lab_pin.sym} -20 1390 0 0 {name=l82 lab=VPB}
C {devices/lab_pin.sym} 20 1360 0 0 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 20 1390 0 0 {name=l84 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 1390 0 0 {name=MP1PA W=1 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MP1PA: bleed unit of O1P; 7 units = 7/8 of the side's 0.5 uA
(f = 7/8), so the follower carries 1/8 and the first stage's
gain is about 1/(n (1 - f)) = 7 (6.7..8.1 over the corners).
Each unit its own instance: they mismatch on their own} 545 1350 0 0 0.13 0.13 {}
C {devices/lab_pin.sym} 520 1420 0 0 {name=l85 lab=O1P}
C {devices/lab_pin.sym} 480 1390 0 0 {name=l86 lab=VPB}
C {devices/lab_pin.sym} 520 1360 0 0 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 520 1390 0 0 {name=l88 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1390 0 0 {name=MP1PB W=1 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MP1PB: bleed unit of O1P} 1045 1350 0 0 0.13 0.13 {}
C {devices/lab_pin.sym} 1020 1420 0 0 {name=l89 lab=O1P}
C {devices/lab_pin.sym} 980 1390 0 0 {name=l90 lab=VPB}
C {devices/lab_pin.sym} 1020 1360 0 0 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 1020 1390 0 0 {name=l92 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1390 0 0 {name=MP1PC W=1 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MP1PC: bleed unit of O1P} 1545 1350 0 0 0.13 0.13 {}
C {devices/lab_pin.sym} 1520 1420 0 0 {name=l93 lab=O1P}
C {devices/lab_pin.sym} 1480 1390 0 0 {name=l94 lab=VPB}
C {devices/lab_pin.sym} 1520 1360 0 0 {name=l95 lab=VDD}
C {devices/lab_pin.sym} 1520 1390 0 0 {name=l96 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1390 0 0 {name=MP1PD W=1 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MP1PD: bleed unit of O1P} 2045 1350 0 0 0.13 0.13 {}
C {devices/lab_pin.sym} 2020 1420 0 0 {name=l97 lab=O1P}
C {devices/lab_pin.sym} 1980 1390 0 0 {name=l98 lab=VPB}
C {devices/lab_pin.sym} 2020 1360 0 0 {name=l99 lab=VDD}
C {devices/lab_pin.sym} 2020 1390 0 0 {name=l100 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2500 1390 0 0 {name=MP1PE W=1 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MP1PE: bleed unit of O1P} 2545 1350 0 0 0.13 0.13 {}
C {devices/lab_pin.sym} 2520 1420 0 0 {name=l101 lab=O1P}
C {devices/lab_pin.sym} 2480 1390 0 0 {name=l102 lab=VPB}
C {devices/lab_pin.sym} 2520 1360 0 0 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 2520 1390 0 0 {name=l104 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1390 0 0 {name=MP1PF W=1 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MP1PF: bleed unit of O1P} 3045 1350 0 0 0.13 0.13 {}
C {devices/lab_pin.sym} 3020 1420 0 0 {name=l105 lab=O1P}
C {devices/lab_pin.sym} 2980 1390 0 0 {name=l106 lab=VPB}
C {devices/lab_pin.sym} 3020 1360 0 0 {name=l107 lab=VDD}
C {devices/lab_pin.sym} 3020 1390 0 0 {name=l108 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3500 1390 0 0 {name=MP1PG W=1 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MP1PG: bleed unit of O1P} 3545 1350 0 0 0.13 0.13 {}
C {devices/lab_pin.sym} 3520 1420 0 0 {name=l109 lab=O1P}
C {devices/lab_pin.sym} 3480 1390 0 0 {name=l110 lab=VPB}
C {devices/lab_pin.sym} 3520 1360 0 0 {name=l111 lab=VDD}
C {devices/lab_pin.sym} 3520 1390 0 0 {name=l112 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1720 0 0 {name=MF1A W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MF1A: follower load, 62 nA at tt: holds O1N at VDD - 0.7 V
(0.92 V at ss_cold, 1.32 V at ff_hot), its conductance I/UT
sets the gain; 8 um2: its mismatch is divided by the first
stage's gain} 45 1680 0 0 0.13 0.13 {}
C {devices/lab_pin.sym} 20 1690 0 0 {name=l113 lab=VDD}
C {devices/lab_pin.sym} -20 1720 0 0 {name=l114 lab=VDD}
C {devices/lab_pin.sym} 20 1750 0 0 {name=l115 lab=O1N}
C {devices/lab_pin.sym} 20 1720 0 0 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 1720 0 0 {name=MF1B W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MF1B: follower load, matches MF1A} 545 1680 0 0 0.13 0.13 {}
C {devices/lab_pin.sym} 520 1690 0 0 {name=l117 lab=VDD}
C {devices/lab_pin.sym} 480 1720 0 0 {name=l118 lab=VDD}
C {devices/lab_pin.sym} 520 1750 0 0 {name=l119 lab=O1P}
C {devices/lab_pin.sym} 520 1720 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1720 0 0 {name=MS1N W=0.42 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MS1N: first-stage reset, shorts O1N to O1P while RST = PHSE is
high: the preamplifier tracks nothing and starts each decision
from zero, whatever the input or the decision before (no lag,
no overdrive recovery). lvt at the minimum 0.42/0.35: on at
the 0.9 V output common mode of ss_cold, and its charge goes
to both sides alike} 1045 1680 0 0 0.13 0.13 {}
C {devices/lab_pin.sym} 1020 1690 0 0 {name=l121 lab=O1N}
C {devices/lab_pin.sym} 980 1720 0 0 {name=l122 lab=RST}
C {devices/lab_pin.sym} 1020 1750 0 0 {name=l123 lab=O1P}
C {devices/lab_pin.sym} 1020 1720 0 0 {name=l124 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1720 0 0 {name=MS1P W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MS1P: first-stage reset, PMOS half of the transmission gate} 1545 1680 0 0 0.13 0.13 {}
C {devices/lab_pin.sym} 1520 1750 0 0 {name=l125 lab=O1N}
C {devices/lab_pin.sym} 1480 1720 0 0 {name=l126 lab=RSTB}
C {devices/lab_pin.sym} 1520 1690 0 0 {name=l127 lab=O1P}
C {devices/lab_pin.sym} 1520 1720 0 0 {name=l128 lab=VDD}
T {Second stage: as the first, bleed 3/4 of the side current; reset with the first} -600 2300 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2450 0 0 {name=M2A W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {M2A: second-stage pair, 8 um2: its offset counts 1/5
input-referred (the first stage's gain at the latch time);
larger would load O1 and slow the first stage} 45 2410 0 0 0.13 0.13 {}
C {devices/lab_pin.sym} 20 2420 0 0 {name=l129 lab=O2N}
C {devices/lab_pin.sym} -20 2450 0 0 {name=l130 lab=O1P}
C {devices/lab_pin.sym} 20 2480 0 0 {name=l131 lab=T2}
C {devices/lab_pin.sym} 20 2450 0 0 {name=l132 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 2450 0 0 {name=M2B W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {M2B: second-stage pair, matches M2A} 545 2410 0 0 0.13 0.13 {}
C {devices/lab_pin.sym} 520 2420 0 0 {name=l133 lab=O2P}
C {devices/lab_pin.sym} 480 2450 0 0 {name=l134 lab=O1N}
C {devices/lab_pin.sym} 520 2480 0 0 {name=l135 lab=T2}
C {devices/lab_pin.sym} 520 2450 0 0 {name=l136 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2450 0 0 {name=MP2NA W=1 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MP2NA: bleed unit of O2N; 3 units = 3/4 of the side's 0.25 uA:
gain about 3, fast (the latch input is a small load)} 1045 2410 0 0 0.13 0.13 {}
C {devices/lab_pin.sym} 1020 2480 0 0 {name=l137 lab=O2N}
C {devices/lab_pin.sym} 980 2450 0 0 {name=l138 lab=VPB}
C {devices/lab_pin.sym} 1020 2420 0 0 {name=l139 lab=VDD}
C {devices/lab_pin.sym} 1020 2450 0 0 {name=l140 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2450 0 0 {name=MP2NB W=1 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MP2NB: bleed unit of O2N} 1545 2410 0 0 0.13 0.13 {}
C {devices/lab_pin.sym} 1520 2480 0 0 {name=l141 lab=O2N}
C {devices/lab_pin.sym} 1480 2450 0 0 {name=l142 lab=VPB}
C {devices/lab_pin.sym} 1520 2420 0 0 {name=l143 lab=VDD}
C {devices/lab_pin.sym} 1520 2450 0 0 {name=l144 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2450 0 0 {name=MP2NC W=1 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MP2NC: bleed unit of O2N} 2045 2410 0 0 0.13 0.13 {}
C {devices/lab_pin.sym} 2020 2480 0 0 {name=l145 lab=O2N}
C {devices/lab_pin.sym} 1980 2450 0 0 {name=l146 lab=VPB}
C {devices/lab_pin.sym} 2020 2420 0 0 {name=l147 lab=VDD}
C {devices/lab_pin.sym} 2020 2450 0 0 {name=l148 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2500 2450 0 0 {name=MP2PA W=1 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MP2PA: bleed unit of O2P; 3 units = 3/4 of the side's 0.25 uA:
gain about 3, fast (the latch input is a small load)} 2545 2410 0 0 0.13 0.13 {}
C {devices/lab_pin.sym} 2520 2480 0 0 {name=l149 lab=O2P}
C {devices/lab_pin.sym} 2480 2450 0 0 {name=l150 lab=VPB}
C {devices/lab_pin.sym} 2520 2420 0 0 {name=l151 lab=VDD}
C {devices/lab_pin.sym} 2520 2450 0 0 {name=l152 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3000 2450 0 0 {name=MP2PB W=1 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MP2PB: bleed unit of O2P} 3045 2410 0 0 0.13 0.13 {}
C {devices/lab_pin.sym} 3020 2480 0 0 {name=l153 lab=O2P}
C {devices/lab_pin.sym} 2980 2450 0 0 {name=l154 lab=VPB}
C {devices/lab_pin.sym} 3020 2420 0 0 {name=l155 lab=VDD}
C {devices/lab_pin.sym} 3020 2450 0 0 {name=l156 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3500 2450 0 0 {name=MP2PC W=1 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MP2PC: bleed unit of O2P} 3545 2410 0 0 0.13 0.13 {}
C {devices/lab_pin.sym} 3520 2480 0 0 {name=l157 lab=O2P}
C {devices/lab_pin.sym} 3480 2450 0 0 {name=l158 lab=VPB}
C {devices/lab_pin.sym} 3520 2420 0 0 {name=l159 lab=VDD}
C {devices/lab_pin.sym} 3520 2450 0 0 {name=l160 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 2780 0 0 {name=MF2A W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MF2A: follower load, 62 nA at tt: O2N at VDD - 0.7 V, the
latch's input common mode; its mismatch is divided by both
stages' gain} 45 2740 0 0 0.13 0.13 {}
C {devices/lab_pin.sym} 20 2750 0 0 {name=l161 lab=VDD}
C {devices/lab_pin.sym} -20 2780 0 0 {name=l162 lab=VDD}
C {devices/lab_pin.sym} 20 2810 0 0 {name=l163 lab=O2N}
C {devices/lab_pin.sym} 20 2780 0 0 {name=l164 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 2780 0 0 {name=MF2B W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MF2B: follower load, matches MF2A} 545 2740 0 0 0.13 0.13 {}
C {devices/lab_pin.sym} 520 2750 0 0 {name=l165 lab=VDD}
C {devices/lab_pin.sym} 480 2780 0 0 {name=l166 lab=VDD}
C {devices/lab_pin.sym} 520 2810 0 0 {name=l167 lab=O2P}
C {devices/lab_pin.sym} 520 2780 0 0 {name=l168 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 2780 0 0 {name=MS2N W=0.42 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MS2N: second-stage reset, as MS1N: while a full-scale input is
tracked the first stage's reset leaves tens of mV, enough to
rail the second stage} 1045 2740 0 0 0.13 0.13 {}
C {devices/lab_pin.sym} 1020 2750 0 0 {name=l169 lab=O2N}
C {devices/lab_pin.sym} 980 2780 0 0 {name=l170 lab=RST}
C {devices/lab_pin.sym} 1020 2810 0 0 {name=l171 lab=O2P}
C {devices/lab_pin.sym} 1020 2780 0 0 {name=l172 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 2780 0 0 {name=MS2P W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MS2P: second-stage reset, PMOS half} 1545 2740 0 0 0.13 0.13 {}
C {devices/lab_pin.sym} 1520 2810 0 0 {name=l173 lab=O2N}
C {devices/lab_pin.sym} 1480 2780 0 0 {name=l174 lab=RSTB}
C {devices/lab_pin.sym} 1520 2750 0 0 {name=l175 lab=O2P}
C {devices/lab_pin.sym} 1520 2780 0 0 {name=l176 lab=VDD}
T {StrongARM latch: reset while LAT = 0, decides as LAT rises} -600 3360 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3510 0 0 {name=ML1 W=3 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {ML1: latch input, 3 um2: its offset is divided by the
preamplifier's gain at the latch time (13 at ss_cold to 20 at
ff_hot); O2P high pulls OUTA low} 45 3470 0 0 0.13 0.13 {}
C {devices/lab_pin.sym} 20 3480 0 0 {name=l177 lab=X1}
C {devices/lab_pin.sym} -20 3510 0 0 {name=l178 lab=O2P}
C {devices/lab_pin.sym} 20 3540 0 0 {name=l179 lab=LT}
C {devices/lab_pin.sym} 20 3510 0 0 {name=l180 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 3510 0 0 {name=ML2 W=3 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {ML2: latch input, matches ML1} 545 3470 0 0 0.13 0.13 {}
C {devices/lab_pin.sym} 520 3480 0 0 {name=l181 lab=X2}
C {devices/lab_pin.sym} 480 3510 0 0 {name=l182 lab=O2N}
C {devices/lab_pin.sym} 520 3540 0 0 {name=l183 lab=LT}
C {devices/lab_pin.sym} 520 3510 0 0 {name=l184 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 3510 0 0 {name=MLT W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MLT: latch tail switch: on while LAT = 1, no current once
regenerated} 1045 3470 0 0 0.13 0.13 {}
C {devices/lab_pin.sym} 1020 3480 0 0 {name=l185 lab=LT}
C {devices/lab_pin.sym} 980 3510 0 0 {name=l186 lab=LAT}
C {devices/lab_pin.sym} 1020 3540 0 0 {name=l187 lab=VSS}
C {devices/lab_pin.sym} 1020 3510 0 0 {name=l188 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 3510 0 0 {name=ML3 W=1 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {ML3: cross-coupled NMOS, regenerates} 1545 3470 0 0 0.13 0.13 {}
C {devices/lab_pin.sym} 1520 3480 0 0 {name=l189 lab=OUTA}
C {devices/lab_pin.sym} 1480 3510 0 0 {name=l190 lab=OUTB}
C {devices/lab_pin.sym} 1520 3540 0 0 {name=l191 lab=X1}
C {devices/lab_pin.sym} 1520 3510 0 0 {name=l192 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 3510 0 0 {name=ML4 W=1 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {ML4: cross-coupled NMOS, matches ML3} 2045 3470 0 0 0.13 0.13 {}
C {devices/lab_pin.sym} 2020 3480 0 0 {name=l193 lab=OUTB}
C {devices/lab_pin.sym} 1980 3510 0 0 {name=l194 lab=OUTA}
C {devices/lab_pin.sym} 2020 3540 0 0 {name=l195 lab=X2}
C {devices/lab_pin.sym} 2020 3510 0 0 {name=l196 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2500 3510 0 0 {name=ML5 W=1 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {ML5: cross-coupled PMOS, holds the decision at the rails} 2545 3470 0 0 0.13 0.13 {}
C {devices/lab_pin.sym} 2520 3540 0 0 {name=l197 lab=OUTA}
C {devices/lab_pin.sym} 2480 3510 0 0 {name=l198 lab=OUTB}
C {devices/lab_pin.sym} 2520 3480 0 0 {name=l199 lab=VDD}
C {devices/lab_pin.sym} 2520 3510 0 0 {name=l200 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3000 3510 0 0 {name=ML6 W=1 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {ML6: cross-coupled PMOS, matches ML5} 3045 3470 0 0 0.13 0.13 {}
C {devices/lab_pin.sym} 3020 3540 0 0 {name=l201 lab=OUTB}
C {devices/lab_pin.sym} 2980 3510 0 0 {name=l202 lab=OUTA}
C {devices/lab_pin.sym} 3020 3480 0 0 {name=l203 lab=VDD}
C {devices/lab_pin.sym} 3020 3510 0 0 {name=l204 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3500 3510 0 0 {name=MR1 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MR1: reset OUTA to VDD while LAT = 0} 3545 3470 0 0 0.13 0.13 {}
C {devices/lab_pin.sym} 3520 3540 0 0 {name=l205 lab=OUTA}
C {devices/lab_pin.sym} 3480 3510 0 0 {name=l206 lab=LAT}
C {devices/lab_pin.sym} 3520 3480 0 0 {name=l207 lab=VDD}
C {devices/lab_pin.sym} 3520 3510 0 0 {name=l208 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 3840 0 0 {name=MR2 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MR2: reset OUTB} 45 3800 0 0 0.13 0.13 {}
C {devices/lab_pin.sym} 20 3870 0 0 {name=l209 lab=OUTB}
C {devices/lab_pin.sym} -20 3840 0 0 {name=l210 lab=LAT}
C {devices/lab_pin.sym} 20 3810 0 0 {name=l211 lab=VDD}
C {devices/lab_pin.sym} 20 3840 0 0 {name=l212 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 3840 0 0 {name=MR3 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MR3: reset X1: no leftover charge from the last decision} 545 3800 0 0 0.13 0.13 {}
C {devices/lab_pin.sym} 520 3870 0 0 {name=l213 lab=X1}
C {devices/lab_pin.sym} 480 3840 0 0 {name=l214 lab=LAT}
C {devices/lab_pin.sym} 520 3810 0 0 {name=l215 lab=VDD}
C {devices/lab_pin.sym} 520 3840 0 0 {name=l216 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 3840 0 0 {name=MR4 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MR4: reset X2} 1045 3800 0 0 0.13 0.13 {}
C {devices/lab_pin.sym} 1020 3870 0 0 {name=l217 lab=X2}
C {devices/lab_pin.sym} 980 3840 0 0 {name=l218 lab=LAT}
C {devices/lab_pin.sym} 1020 3810 0 0 {name=l219 lab=VDD}
C {devices/lab_pin.sym} 1020 3840 0 0 {name=l220 lab=VDD}
T {Latch buffers and NOR SR output latch: Q, QB change only at a decision} -600 4420 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 4570 0 0 {name=MIAP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MIAP: OUTA buffer, minimum size: the same load on OUTA and
OUTB whatever the latch holds} 45 4530 0 0 0.13 0.13 {}
C {devices/lab_pin.sym} 20 4600 0 0 {name=l221 lab=SAI}
C {devices/lab_pin.sym} -20 4570 0 0 {name=l222 lab=OUTA}
C {devices/lab_pin.sym} 20 4540 0 0 {name=l223 lab=VDD}
C {devices/lab_pin.sym} 20 4570 0 0 {name=l224 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 4570 0 0 {name=MIAN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MIAN: OUTA buffer} 545 4530 0 0 0.13 0.13 {}
C {devices/lab_pin.sym} 520 4540 0 0 {name=l225 lab=SAI}
C {devices/lab_pin.sym} 480 4570 0 0 {name=l226 lab=OUTA}
C {devices/lab_pin.sym} 520 4600 0 0 {name=l227 lab=VSS}
C {devices/lab_pin.sym} 520 4570 0 0 {name=l228 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 4570 0 0 {name=MIBP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MIBP: OUTB buffer, as MIAP} 1045 4530 0 0 0.13 0.13 {}
C {devices/lab_pin.sym} 1020 4600 0 0 {name=l229 lab=SBI}
C {devices/lab_pin.sym} 980 4570 0 0 {name=l230 lab=OUTB}
C {devices/lab_pin.sym} 1020 4540 0 0 {name=l231 lab=VDD}
C {devices/lab_pin.sym} 1020 4570 0 0 {name=l232 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 4570 0 0 {name=MIBN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MIBN: OUTB buffer} 1545 4530 0 0 0.13 0.13 {}
C {devices/lab_pin.sym} 1520 4540 0 0 {name=l233 lab=SBI}
C {devices/lab_pin.sym} 1480 4570 0 0 {name=l234 lab=OUTB}
C {devices/lab_pin.sym} 1520 4600 0 0 {name=l235 lab=VSS}
C {devices/lab_pin.sym} 1520 4570 0 0 {name=l236 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 4570 0 0 {name=MSP1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MSP1: NOR pull-up (SBI), series top; 0.84 um drives the bit
driver and sequencer inputs} 2045 4530 0 0 0.13 0.13 {}
C {devices/lab_pin.sym} 2020 4600 0 0 {name=l237 lab=QP1}
C {devices/lab_pin.sym} 1980 4570 0 0 {name=l238 lab=SBI}
C {devices/lab_pin.sym} 2020 4540 0 0 {name=l239 lab=VDD}
C {devices/lab_pin.sym} 2020 4570 0 0 {name=l240 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2500 4570 0 0 {name=MSP2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MSP2: NOR pull-up, feedback, series} 2545 4530 0 0 0.13 0.13 {}
C {devices/lab_pin.sym} 2520 4600 0 0 {name=l241 lab=Q}
C {devices/lab_pin.sym} 2480 4570 0 0 {name=l242 lab=QB}
C {devices/lab_pin.sym} 2520 4540 0 0 {name=l243 lab=QP1}
C {devices/lab_pin.sym} 2520 4570 0 0 {name=l244 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3000 4570 0 0 {name=MSN1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MSN1: NOR pull-down (SBI)} 3045 4530 0 0 0.13 0.13 {}
C {devices/lab_pin.sym} 3020 4540 0 0 {name=l245 lab=Q}
C {devices/lab_pin.sym} 2980 4570 0 0 {name=l246 lab=SBI}
C {devices/lab_pin.sym} 3020 4600 0 0 {name=l247 lab=VSS}
C {devices/lab_pin.sym} 3020 4570 0 0 {name=l248 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3500 4570 0 0 {name=MSN2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MSN2: NOR pull-down, feedback} 3545 4530 0 0 0.13 0.13 {}
C {devices/lab_pin.sym} 3520 4540 0 0 {name=l249 lab=Q}
C {devices/lab_pin.sym} 3480 4570 0 0 {name=l250 lab=QB}
C {devices/lab_pin.sym} 3520 4600 0 0 {name=l251 lab=VSS}
C {devices/lab_pin.sym} 3520 4570 0 0 {name=l252 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 4900 0 0 {name=MSP3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MSP3: NOR pull-up (SAI), mirror of MSP1} 45 4860 0 0 0.13 0.13 {}
C {devices/lab_pin.sym} 20 4930 0 0 {name=l253 lab=QP2}
C {devices/lab_pin.sym} -20 4900 0 0 {name=l254 lab=SAI}
C {devices/lab_pin.sym} 20 4870 0 0 {name=l255 lab=VDD}
C {devices/lab_pin.sym} 20 4900 0 0 {name=l256 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 4900 0 0 {name=MSP4 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MSP4: NOR pull-up, feedback, series} 545 4860 0 0 0.13 0.13 {}
C {devices/lab_pin.sym} 520 4930 0 0 {name=l257 lab=QB}
C {devices/lab_pin.sym} 480 4900 0 0 {name=l258 lab=Q}
C {devices/lab_pin.sym} 520 4870 0 0 {name=l259 lab=QP2}
C {devices/lab_pin.sym} 520 4900 0 0 {name=l260 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 4900 0 0 {name=MSN3 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MSN3: NOR pull-down (SAI)} 1045 4860 0 0 0.13 0.13 {}
C {devices/lab_pin.sym} 1020 4870 0 0 {name=l261 lab=QB}
C {devices/lab_pin.sym} 980 4900 0 0 {name=l262 lab=SAI}
C {devices/lab_pin.sym} 1020 4930 0 0 {name=l263 lab=VSS}
C {devices/lab_pin.sym} 1020 4900 0 0 {name=l264 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 4900 0 0 {name=MSN4 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MSN4: NOR pull-down, feedback} 1545 4860 0 0 0.13 0.13 {}
C {devices/lab_pin.sym} 1520 4870 0 0 {name=l265 lab=QB}
C {devices/lab_pin.sym} 1480 4900 0 0 {name=l266 lab=Q}
C {devices/lab_pin.sym} 1520 4930 0 0 {name=l267 lab=VSS}
C {devices/lab_pin.sym} 1520 4900 0 0 {name=l268 lab=VSS}
