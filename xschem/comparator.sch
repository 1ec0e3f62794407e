v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Later-stage comparator (stages 2..5 and CMP6): two-stage preamplifier, StrongARM latch, inverters, NOR SR output latch.
LAT = 0: preamp tracks, latch reset (OUTA = OUTB = VDD, SR holds). LAT rising: decision; LAT = 1: hold.
Q = 1 when V(INP) > V(INN) at the LAT rising edge; Q, QB change only at a decision.
IBIAS: 0.25 uA sourced in at tt into the diode MB; tails 2x and 1x, PMOS bleed reference 0.4x.
Preamp stages: NMOS pair; load = PMOS bleed source, strong inversion, 80 % of the side current,
plus an NMOS follower to VDD for the other 20 %: gain about 1/(n (1 - 0.8)) = 3.5 a stage,
output common mode VDD - 0.7 V at every corner. Mismatch-critical devices are single instances.
With IBIAS = 0 every branch is off; the latch and the SR latch have no static path.} -600 -900 0 0 0.3 0.3 {}
C {devices/ipin.sym} -600 -600 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -600 -570 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -600 -540 0 0 {name=p3 lab=LAT}
C {devices/opin.sym} -600 -510 0 0 {name=p4 lab=Q}
C {devices/opin.sym} -600 -480 0 0 {name=p5 lab=QB}
C {devices/ipin.sym} -600 -450 0 0 {name=p6 lab=IBIAS}
C {devices/iopin.sym} -600 -420 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -600 -390 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MB: mirror input diode, weak inversion: VGS 0.48..0.64 V leaves the bias PMOS its headroom} 40 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=IBIAS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=IBIAS}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MT1A W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MT1A: stage-1 tail, half: 1x MB; two unit instances give 0.5 uA without width effects} 440 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=T1}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=IBIAS}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -400 0 0 {name=MT1B W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MT1B: stage-1 tail, other half} 440 -410 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -430 0 0 {name=l9 lab=T1}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l10 lab=IBIAS}
C {devices/lab_pin.sym} 420 -370 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 420 -400 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MT2 W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MT2: stage-2 tail, 1x MB = 0.25 uA} 840 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l13 lab=T2}
C {devices/lab_pin.sym} 780 0 0 0 {name=l14 lab=IBIAS}
C {devices/lab_pin.sym} 820 30 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 820 0 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MTR W=1.9 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MTR: about 0.4x MB (width effect included) = 100 nA into the PMOS bleed reference; sets f = 0.8 of each side current} 1240 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 lab=VPB}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=IBIAS}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MPR W=1.6 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MPR: bleed reference diode, the PMOS unit: every bleed source is this size (the kit's PMOS VT moves with W); long L keeps gm/I low} 1640 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l21 lab=VPB}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l22 lab=VPB}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M1A W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {M1A: input pair, 8 um2 each: sigma(dVT) of the pair 1.7 mV against the 2.5 mV target; a quarter of the stage-1 input capacitance} 40 390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 370 0 0 {name=l25 lab=O1N}
C {devices/lab_pin.sym} -20 400 0 0 {name=l26 lab=INP}
C {devices/lab_pin.sym} 20 430 0 0 {name=l27 lab=T1}
C {devices/lab_pin.sym} 20 400 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=M1B W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {M1B: input pair, matches M1A} 440 390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 370 0 0 {name=l29 lab=O1P}
C {devices/lab_pin.sym} 380 400 0 0 {name=l30 lab=INN}
C {devices/lab_pin.sym} 420 430 0 0 {name=l31 lab=T1}
C {devices/lab_pin.sym} 420 400 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=MP1A W=1.6 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MP1A: bleed unit; with MP1C 2x MPR = 0.2 uA, 80 % of the side current; gm/I well under the pair's} 840 390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 430 0 0 {name=l33 lab=O1N}
C {devices/lab_pin.sym} 780 400 0 0 {name=l34 lab=VPB}
C {devices/lab_pin.sym} 820 370 0 0 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 820 400 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=MP1C W=1.6 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MP1C: second bleed unit of O1N} 840 -410 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 -370 0 0 {name=l37 lab=O1N}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l38 lab=VPB}
C {devices/lab_pin.sym} 820 -430 0 0 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 820 -400 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MP1B W=1.6 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MP1B: bleed unit of O1P, matches MP1A} 1240 390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l41 lab=O1P}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l42 lab=VPB}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=MP1D W=1.6 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MP1D: second bleed unit of O1P} 1240 -410 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -370 0 0 {name=l45 lab=O1P}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l46 lab=VPB}
C {devices/lab_pin.sym} 1220 -430 0 0 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 1220 -400 0 0 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=MF1A W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MF1A: follower load, 50 nA: sets the output at VDD - 0.7 V; conductance I/UT gives the gain} 1640 390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 370 0 0 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l50 lab=VDD}
C {devices/lab_pin.sym} 1620 430 0 0 {name=l51 lab=O1N}
C {devices/lab_pin.sym} 1620 400 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 400 0 0 {name=MF1B W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MF1B: follower load, matches MF1A} 2040 390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 370 0 0 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l54 lab=VDD}
C {devices/lab_pin.sym} 2020 430 0 0 {name=l55 lab=O1P}
C {devices/lab_pin.sym} 2020 400 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M2A W=6 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {M2A: stage-2 pair, 12 um2: its offset is divided by the stage-1 gain} 40 790 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 770 0 0 {name=l57 lab=O2N}
C {devices/lab_pin.sym} -20 800 0 0 {name=l58 lab=O1P}
C {devices/lab_pin.sym} 20 830 0 0 {name=l59 lab=T2}
C {devices/lab_pin.sym} 20 800 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=M2B W=6 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {M2B: stage-2 pair, matches M2A} 440 790 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 770 0 0 {name=l61 lab=O2P}
C {devices/lab_pin.sym} 380 800 0 0 {name=l62 lab=O1N}
C {devices/lab_pin.sym} 420 830 0 0 {name=l63 lab=T2}
C {devices/lab_pin.sym} 420 800 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 800 0 0 {name=MP2A W=1.6 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MP2A: bleed unit, 1x MPR = 100 nA, 80 % of the side current} 840 790 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 830 0 0 {name=l65 lab=O2N}
C {devices/lab_pin.sym} 780 800 0 0 {name=l66 lab=VPB}
C {devices/lab_pin.sym} 820 770 0 0 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 820 800 0 0 {name=l68 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=MP2B W=1.6 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MP2B: bleed unit, matches MP2A} 1240 790 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l69 lab=O2P}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l70 lab=VPB}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l72 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 800 0 0 {name=MF2A W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MF2A: follower load, 25 nA} 1640 790 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 770 0 0 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l74 lab=VDD}
C {devices/lab_pin.sym} 1620 830 0 0 {name=l75 lab=O2N}
C {devices/lab_pin.sym} 1620 800 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 800 0 0 {name=MF2B W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MF2B: follower load, matches MF2A} 2040 790 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 770 0 0 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l78 lab=VDD}
C {devices/lab_pin.sym} 2020 830 0 0 {name=l79 lab=O2P}
C {devices/lab_pin.sym} 2020 800 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=ML1 W=3 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {ML1: latch input, 3 um2: its offset is divided by the preamp gain; O2P high pulls OUTA low} 40 1190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l81 lab=X1}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l82 lab=O2P}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l83 lab=LT}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=ML2 W=3 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {ML2: latch input, matches ML1} 440 1190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l85 lab=X2}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l86 lab=O2N}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l87 lab=LT}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=MLT W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MLT: latch tail switch: on while LAT = 1, no current once regenerated} 840 1190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l89 lab=LT}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l90 lab=LAT}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=ML3 W=1 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {ML3: cross-coupled NMOS, regenerates} 1240 1190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l93 lab=OUTA}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l94 lab=OUTB}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l95 lab=X1}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 0 {name=ML4 W=1 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {ML4: cross-coupled NMOS, matches ML3} 1640 1190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 1170 0 0 {name=l97 lab=OUTB}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l98 lab=OUTA}
C {devices/lab_pin.sym} 1620 1230 0 0 {name=l99 lab=X2}
C {devices/lab_pin.sym} 1620 1200 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1200 0 0 {name=ML5 W=1 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {ML5: cross-coupled PMOS, holds the decision at the rails} 2040 1190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 1230 0 0 {name=l101 lab=OUTA}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l102 lab=OUTB}
C {devices/lab_pin.sym} 2020 1170 0 0 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 2020 1200 0 0 {name=l104 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1200 0 0 {name=ML6 W=1 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {ML6: cross-coupled PMOS, matches ML5} 2440 1190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 1230 0 0 {name=l105 lab=OUTB}
C {devices/lab_pin.sym} 2380 1200 0 0 {name=l106 lab=OUTA}
C {devices/lab_pin.sym} 2420 1170 0 0 {name=l107 lab=VDD}
C {devices/lab_pin.sym} 2420 1200 0 0 {name=l108 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=MR1 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MR1: reset OUTA to VDD while LAT = 0} 40 1590 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l109 lab=OUTA}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l110 lab=LAT}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l111 lab=VDD}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l112 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 1600 0 0 {name=MR2 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MR2: reset OUTB} 440 1590 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 1630 0 0 {name=l113 lab=OUTB}
C {devices/lab_pin.sym} 380 1600 0 0 {name=l114 lab=LAT}
C {devices/lab_pin.sym} 420 1570 0 0 {name=l115 lab=VDD}
C {devices/lab_pin.sym} 420 1600 0 0 {name=l116 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 1600 0 0 {name=MR3 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MR3: reset X1: no leftover charge from the last decision} 840 1590 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 1630 0 0 {name=l117 lab=X1}
C {devices/lab_pin.sym} 780 1600 0 0 {name=l118 lab=LAT}
C {devices/lab_pin.sym} 820 1570 0 0 {name=l119 lab=VDD}
C {devices/lab_pin.sym} 820 1600 0 0 {name=l120 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1600 0 0 {name=MR4 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MR4: reset X2} 1240 1590 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 1630 0 0 {name=l121 lab=X2}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l122 lab=LAT}
C {devices/lab_pin.sym} 1220 1570 0 0 {name=l123 lab=VDD}
C {devices/lab_pin.sym} 1220 1600 0 0 {name=l124 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=MSP1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MSP1: NOR pull-up (SBI), series top; 0.84 um drives the bit driver and sequencer inputs} 40 1990 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 2030 0 0 {name=l125 lab=QP1}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l126 lab=SBI}
C {devices/lab_pin.sym} 20 1970 0 0 {name=l127 lab=VDD}
C {devices/lab_pin.sym} 20 2000 0 0 {name=l128 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 2000 0 0 {name=MSP2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MSP2: NOR pull-up, feedback, series} 440 1990 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 2030 0 0 {name=l129 lab=Q}
C {devices/lab_pin.sym} 380 2000 0 0 {name=l130 lab=QB}
C {devices/lab_pin.sym} 420 1970 0 0 {name=l131 lab=QP1}
C {devices/lab_pin.sym} 420 2000 0 0 {name=l132 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 2000 0 0 {name=MSN1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MSN1: NOR pull-down (SBI)} 840 1990 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 1970 0 0 {name=l133 lab=Q}
C {devices/lab_pin.sym} 780 2000 0 0 {name=l134 lab=SBI}
C {devices/lab_pin.sym} 820 2030 0 0 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 820 2000 0 0 {name=l136 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2000 0 0 {name=MSN2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MSN2: NOR pull-down, feedback} 1240 1990 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 1970 0 0 {name=l137 lab=Q}
C {devices/lab_pin.sym} 1180 2000 0 0 {name=l138 lab=QB}
C {devices/lab_pin.sym} 1220 2030 0 0 {name=l139 lab=VSS}
C {devices/lab_pin.sym} 1220 2000 0 0 {name=l140 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=MSP3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MSP3: NOR pull-up (SAI), mirror of MSP1} 40 2390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 2430 0 0 {name=l141 lab=QP2}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l142 lab=SAI}
C {devices/lab_pin.sym} 20 2370 0 0 {name=l143 lab=VDD}
C {devices/lab_pin.sym} 20 2400 0 0 {name=l144 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 2400 0 0 {name=MSP4 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MSP4: NOR pull-up, feedback, series} 440 2390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 2430 0 0 {name=l145 lab=QB}
C {devices/lab_pin.sym} 380 2400 0 0 {name=l146 lab=Q}
C {devices/lab_pin.sym} 420 2370 0 0 {name=l147 lab=QP2}
C {devices/lab_pin.sym} 420 2400 0 0 {name=l148 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 2400 0 0 {name=MSN3 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MSN3: NOR pull-down (SAI)} 840 2390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 2370 0 0 {name=l149 lab=QB}
C {devices/lab_pin.sym} 780 2400 0 0 {name=l150 lab=SAI}
C {devices/lab_pin.sym} 820 2430 0 0 {name=l151 lab=VSS}
C {devices/lab_pin.sym} 820 2400 0 0 {name=l152 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2400 0 0 {name=MSN4 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MSN4: NOR pull-down, feedback} 1240 2390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 2370 0 0 {name=l153 lab=QB}
C {devices/lab_pin.sym} 1180 2400 0 0 {name=l154 lab=Q}
C {devices/lab_pin.sym} 1220 2430 0 0 {name=l155 lab=VSS}
C {devices/lab_pin.sym} 1220 2400 0 0 {name=l156 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 2800 0 0 {name=MIAP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MIAP: OUTA buffer, minimum size: the same load on OUTA and OUTB whatever the latch holds} 40 2790 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 2830 0 0 {name=l157 lab=SAI}
C {devices/lab_pin.sym} -20 2800 0 0 {name=l158 lab=OUTA}
C {devices/lab_pin.sym} 20 2770 0 0 {name=l159 lab=VDD}
C {devices/lab_pin.sym} 20 2800 0 0 {name=l160 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 2800 0 0 {name=MIAN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MIAN: OUTA buffer} 440 2790 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 2770 0 0 {name=l161 lab=SAI}
C {devices/lab_pin.sym} 380 2800 0 0 {name=l162 lab=OUTA}
C {devices/lab_pin.sym} 420 2830 0 0 {name=l163 lab=VSS}
C {devices/lab_pin.sym} 420 2800 0 0 {name=l164 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 2800 0 0 {name=MIBP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MIBP: OUTB buffer, as MIAP} 840 2790 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 2830 0 0 {name=l165 lab=SBI}
C {devices/lab_pin.sym} 780 2800 0 0 {name=l166 lab=OUTB}
C {devices/lab_pin.sym} 820 2770 0 0 {name=l167 lab=VDD}
C {devices/lab_pin.sym} 820 2800 0 0 {name=l168 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2800 0 0 {name=MIBN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MIBN: OUTB buffer} 1240 2790 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 2770 0 0 {name=l169 lab=SBI}
C {devices/lab_pin.sym} 1180 2800 0 0 {name=l170 lab=OUTB}
C {devices/lab_pin.sym} 1220 2830 0 0 {name=l171 lab=VSS}
C {devices/lab_pin.sym} 1220 2800 0 0 {name=l172 lab=VSS}
