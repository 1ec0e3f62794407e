v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bit driver: SP = PHA.Q (Cs P side to VREFP, N side to VREFN), SN = PHA.QB (the reverse), XS = Q (crossbar
straight), XC = QB (crossed), each with its complement. Break before make: XS needs QB low and XC low (XCB high),
XC the mirror; SP needs XS and SN low, SN needs XC and SP low, each interlock read from the far end of the other's
buffer, so one output rises only after the other has fallen. Q = QB (latch switching) selects nothing.
Static CMOS: no static current. PHAB is not used (PHA alone gates SP/SN); it is a port for the stage's wiring.} -400 -600 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -450 0 0 {name=p1 lab=Q}
C {devices/ipin.sym} -400 -420 0 0 {name=p2 lab=QB}
C {devices/ipin.sym} -400 -390 0 0 {name=p3 lab=PHA}
C {devices/ipin.sym} -400 -360 0 0 {name=p4 lab=PHAB}
C {devices/opin.sym} -400 -330 0 0 {name=p5 lab=SP}
C {devices/opin.sym} -400 -300 0 0 {name=p6 lab=SPB}
C {devices/opin.sym} -400 -270 0 0 {name=p7 lab=SN}
C {devices/opin.sym} -400 -240 0 0 {name=p8 lab=SNB}
C {devices/opin.sym} -400 -210 0 0 {name=p9 lab=XS}
C {devices/opin.sym} -400 -180 0 0 {name=p10 lab=XSB}
C {devices/opin.sym} -400 -150 0 0 {name=p11 lab=XC}
C {devices/opin.sym} -400 -120 0 0 {name=p12 lab=XCB}
C {devices/iopin.sym} -400 -90 0 0 {name=p13 lab=VDD}
C {devices/iopin.sym} -400 -60 0 0 {name=p14 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNQN W=0.42 L=0.18 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=qn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=Q}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {Q inverted: XC needs Q low as well as QB high, so Q = QB (latch switching) selects nothing} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPQN W=0.84 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 580 0 0 0 {name=l6 lab=Q}
C {devices/lab_pin.sym} 620 30 0 0 {name=l7 lab=qn}
C {devices/lab_pin.sym} 620 0 0 0 {name=l8 lab=VDD}
T {PMOS of the same inverter} 660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNQBN W=0.42 L=0.18 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l9 lab=qbn}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l10 lab=QB}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l12 lab=VSS}
T {QB inverted: XS needs QB low as well as Q high} 1260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MPQBN W=0.84 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l14 lab=QB}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l15 lab=qbn}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l16 lab=VDD}
T {PMOS of the same inverter} 1860 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MNXS0 W=0.64 L=0.18 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 190 0 0 {name=l17 lab=xs_s0}
C {devices/lab_pin.sym} -20 220 0 0 {name=l18 lab=XCB}
C {devices/lab_pin.sym} 20 250 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 20 220 0 0 {name=l20 lab=VSS}
T {XS = Q.!QB.!XC: XCB input waits for XC to fall (break before make); 3 series NMOS widened to 0.64} 60 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 220 0 0 {name=MNXS1 W=0.64 L=0.18 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 190 0 0 {name=l21 lab=xs_s1}
C {devices/lab_pin.sym} 580 220 0 0 {name=l22 lab=qbn}
C {devices/lab_pin.sym} 620 250 0 0 {name=l23 lab=xs_s0}
C {devices/lab_pin.sym} 620 220 0 0 {name=l24 lab=VSS}
T {series NMOS of the same NAND} 660 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 220 0 0 {name=MNXS2 W=0.64 L=0.18 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 190 0 0 {name=l25 lab=xs_n}
C {devices/lab_pin.sym} 1180 220 0 0 {name=l26 lab=Q}
C {devices/lab_pin.sym} 1220 250 0 0 {name=l27 lab=xs_s1}
C {devices/lab_pin.sym} 1220 220 0 0 {name=l28 lab=VSS}
T {series NMOS of the same NAND} 1260 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 220 0 0 {name=MPXS0 W=0.64 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 190 0 0 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 1780 220 0 0 {name=l30 lab=Q}
C {devices/lab_pin.sym} 1820 250 0 0 {name=l31 lab=xs_n}
C {devices/lab_pin.sym} 1820 220 0 0 {name=l32 lab=VDD}
T {parallel PMOS of the same NAND} 1860 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=MPXS1 W=0.64 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 410 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} -20 440 0 0 {name=l34 lab=qbn}
C {devices/lab_pin.sym} 20 470 0 0 {name=l35 lab=xs_n}
C {devices/lab_pin.sym} 20 440 0 0 {name=l36 lab=VDD}
T {parallel PMOS of the same NAND} 60 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 440 0 0 {name=MPXS2 W=0.64 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 410 0 0 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 580 440 0 0 {name=l38 lab=XCB}
C {devices/lab_pin.sym} 620 470 0 0 {name=l39 lab=xs_n}
C {devices/lab_pin.sym} 620 440 0 0 {name=l40 lab=VDD}
T {parallel PMOS of the same NAND} 660 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 440 0 0 {name=MNXS W=0.42 L=0.18 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 410 0 0 {name=l41 lab=XS}
C {devices/lab_pin.sym} 1180 440 0 0 {name=l42 lab=xs_n}
C {devices/lab_pin.sym} 1220 470 0 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1220 440 0 0 {name=l44 lab=VSS}
T {drives XS: 4 switch gates ~30 fF, about 1 ns edges at ss_cold} 1260 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 440 0 0 {name=MPXS W=0.84 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 410 0 0 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 1780 440 0 0 {name=l46 lab=xs_n}
C {devices/lab_pin.sym} 1820 470 0 0 {name=l47 lab=XS}
C {devices/lab_pin.sym} 1820 440 0 0 {name=l48 lab=VDD}
T {PMOS of the same inverter} 1860 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=MNXSB W=0.42 L=0.18 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 630 0 0 {name=l49 lab=XSB}
C {devices/lab_pin.sym} -20 660 0 0 {name=l50 lab=XS}
C {devices/lab_pin.sym} 20 690 0 0 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 20 660 0 0 {name=l52 lab=VSS}
T {XSB after XS: rises only when XS has fallen, which frees XC} 60 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 660 0 0 {name=MPXSB W=0.84 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 630 0 0 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 580 660 0 0 {name=l54 lab=XS}
C {devices/lab_pin.sym} 620 690 0 0 {name=l55 lab=XSB}
C {devices/lab_pin.sym} 620 660 0 0 {name=l56 lab=VDD}
T {PMOS of the same inverter} 660 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 660 0 0 {name=MNXC0 W=0.64 L=0.18 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l57 lab=xc_s0}
C {devices/lab_pin.sym} 1180 660 0 0 {name=l58 lab=XSB}
C {devices/lab_pin.sym} 1220 690 0 0 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1220 660 0 0 {name=l60 lab=VSS}
T {XC = QB.!Q.!XS: mirror of the XS gate, XSB input interlocks} 1260 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 660 0 0 {name=MNXC1 W=0.64 L=0.18 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l61 lab=xc_s1}
C {devices/lab_pin.sym} 1780 660 0 0 {name=l62 lab=qn}
C {devices/lab_pin.sym} 1820 690 0 0 {name=l63 lab=xc_s0}
C {devices/lab_pin.sym} 1820 660 0 0 {name=l64 lab=VSS}
T {series NMOS of the same NAND} 1860 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=MNXC2 W=0.64 L=0.18 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 850 0 0 {name=l65 lab=xc_n}
C {devices/lab_pin.sym} -20 880 0 0 {name=l66 lab=QB}
C {devices/lab_pin.sym} 20 910 0 0 {name=l67 lab=xc_s1}
C {devices/lab_pin.sym} 20 880 0 0 {name=l68 lab=VSS}
T {series NMOS of the same NAND} 60 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 880 0 0 {name=MPXC0 W=0.64 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 850 0 0 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 580 880 0 0 {name=l70 lab=QB}
C {devices/lab_pin.sym} 620 910 0 0 {name=l71 lab=xc_n}
C {devices/lab_pin.sym} 620 880 0 0 {name=l72 lab=VDD}
T {parallel PMOS of the same NAND} 660 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 880 0 0 {name=MPXC1 W=0.64 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 850 0 0 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 1180 880 0 0 {name=l74 lab=qn}
C {devices/lab_pin.sym} 1220 910 0 0 {name=l75 lab=xc_n}
C {devices/lab_pin.sym} 1220 880 0 0 {name=l76 lab=VDD}
T {parallel PMOS of the same NAND} 1260 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 880 0 0 {name=MPXC2 W=0.64 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 850 0 0 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 1780 880 0 0 {name=l78 lab=XSB}
C {devices/lab_pin.sym} 1820 910 0 0 {name=l79 lab=xc_n}
C {devices/lab_pin.sym} 1820 880 0 0 {name=l80 lab=VDD}
T {parallel PMOS of the same NAND} 1860 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=MNXC W=0.42 L=0.18 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l81 lab=XC}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l82 lab=xc_n}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l84 lab=VSS}
T {drives XC: 30 fF} 60 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1100 0 0 {name=MPXC W=0.84 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 1070 0 0 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 580 1100 0 0 {name=l86 lab=xc_n}
C {devices/lab_pin.sym} 620 1130 0 0 {name=l87 lab=XC}
C {devices/lab_pin.sym} 620 1100 0 0 {name=l88 lab=VDD}
T {PMOS of the same inverter} 660 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1100 0 0 {name=MNXCB W=0.42 L=0.18 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1070 0 0 {name=l89 lab=XCB}
C {devices/lab_pin.sym} 1180 1100 0 0 {name=l90 lab=XC}
C {devices/lab_pin.sym} 1220 1130 0 0 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 1220 1100 0 0 {name=l92 lab=VSS}
T {XCB after XC, feeds back to the XS gate} 1260 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1100 0 0 {name=MPXCB W=0.84 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 1070 0 0 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 1780 1100 0 0 {name=l94 lab=XC}
C {devices/lab_pin.sym} 1820 1130 0 0 {name=l95 lab=XCB}
C {devices/lab_pin.sym} 1820 1100 0 0 {name=l96 lab=VDD}
T {PMOS of the same inverter} 1860 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1320 0 0 {name=MNSP0 W=0.64 L=0.18 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1290 0 0 {name=l97 lab=sp_s0}
C {devices/lab_pin.sym} -20 1320 0 0 {name=l98 lab=SNB}
C {devices/lab_pin.sym} 20 1350 0 0 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 20 1320 0 0 {name=l100 lab=VSS}
T {SP = PHA.XS.!SN: from the interlocked XS, and SNB waits for SN to fall (never both references)} 60 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1320 0 0 {name=MNSP1 W=0.64 L=0.18 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 1290 0 0 {name=l101 lab=sp_s1}
C {devices/lab_pin.sym} 580 1320 0 0 {name=l102 lab=XS}
C {devices/lab_pin.sym} 620 1350 0 0 {name=l103 lab=sp_s0}
C {devices/lab_pin.sym} 620 1320 0 0 {name=l104 lab=VSS}
T {series NMOS of the same NAND} 660 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1320 0 0 {name=MNSP2 W=0.64 L=0.18 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1290 0 0 {name=l105 lab=sp_n}
C {devices/lab_pin.sym} 1180 1320 0 0 {name=l106 lab=PHA}
C {devices/lab_pin.sym} 1220 1350 0 0 {name=l107 lab=sp_s1}
C {devices/lab_pin.sym} 1220 1320 0 0 {name=l108 lab=VSS}
T {series NMOS of the same NAND} 1260 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1320 0 0 {name=MPSP0 W=0.64 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 1290 0 0 {name=l109 lab=VDD}
C {devices/lab_pin.sym} 1780 1320 0 0 {name=l110 lab=PHA}
C {devices/lab_pin.sym} 1820 1350 0 0 {name=l111 lab=sp_n}
C {devices/lab_pin.sym} 1820 1320 0 0 {name=l112 lab=VDD}
T {parallel PMOS of the same NAND} 1860 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1540 0 0 {name=MPSP1 W=0.64 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1510 0 0 {name=l113 lab=VDD}
C {devices/lab_pin.sym} -20 1540 0 0 {name=l114 lab=XS}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l115 lab=sp_n}
C {devices/lab_pin.sym} 20 1540 0 0 {name=l116 lab=VDD}
T {parallel PMOS of the same NAND} 60 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1540 0 0 {name=MPSP2 W=0.64 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 1510 0 0 {name=l117 lab=VDD}
C {devices/lab_pin.sym} 580 1540 0 0 {name=l118 lab=SNB}
C {devices/lab_pin.sym} 620 1570 0 0 {name=l119 lab=sp_n}
C {devices/lab_pin.sym} 620 1540 0 0 {name=l120 lab=VDD}
T {parallel PMOS of the same NAND} 660 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1540 0 0 {name=MNSP W=0.42 L=0.18 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1510 0 0 {name=l121 lab=SP}
C {devices/lab_pin.sym} 1180 1540 0 0 {name=l122 lab=sp_n}
C {devices/lab_pin.sym} 1220 1570 0 0 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 1220 1540 0 0 {name=l124 lab=VSS}
T {drives SP: 30 fF} 1260 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1540 0 0 {name=MPSP W=0.84 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 1510 0 0 {name=l125 lab=VDD}
C {devices/lab_pin.sym} 1780 1540 0 0 {name=l126 lab=sp_n}
C {devices/lab_pin.sym} 1820 1570 0 0 {name=l127 lab=SP}
C {devices/lab_pin.sym} 1820 1540 0 0 {name=l128 lab=VDD}
T {PMOS of the same inverter} 1860 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1760 0 0 {name=MNSPB W=0.42 L=0.18 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1730 0 0 {name=l129 lab=SPB}
C {devices/lab_pin.sym} -20 1760 0 0 {name=l130 lab=SP}
C {devices/lab_pin.sym} 20 1790 0 0 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 20 1760 0 0 {name=l132 lab=VSS}
T {SPB after SP, feeds back to the SN gate} 60 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1760 0 0 {name=MPSPB W=0.84 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 1730 0 0 {name=l133 lab=VDD}
C {devices/lab_pin.sym} 580 1760 0 0 {name=l134 lab=SP}
C {devices/lab_pin.sym} 620 1790 0 0 {name=l135 lab=SPB}
C {devices/lab_pin.sym} 620 1760 0 0 {name=l136 lab=VDD}
T {PMOS of the same inverter} 660 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1760 0 0 {name=MNSN0 W=0.64 L=0.18 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1730 0 0 {name=l137 lab=sn_s0}
C {devices/lab_pin.sym} 1180 1760 0 0 {name=l138 lab=SPB}
C {devices/lab_pin.sym} 1220 1790 0 0 {name=l139 lab=VSS}
C {devices/lab_pin.sym} 1220 1760 0 0 {name=l140 lab=VSS}
T {SN = PHA.XC.!SP: mirror of the SP gate} 1260 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1760 0 0 {name=MNSN1 W=0.64 L=0.18 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 1730 0 0 {name=l141 lab=sn_s1}
C {devices/lab_pin.sym} 1780 1760 0 0 {name=l142 lab=XC}
C {devices/lab_pin.sym} 1820 1790 0 0 {name=l143 lab=sn_s0}
C {devices/lab_pin.sym} 1820 1760 0 0 {name=l144 lab=VSS}
T {series NMOS of the same NAND} 1860 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1980 0 0 {name=MNSN2 W=0.64 L=0.18 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1950 0 0 {name=l145 lab=sn_n}
C {devices/lab_pin.sym} -20 1980 0 0 {name=l146 lab=PHA}
C {devices/lab_pin.sym} 20 2010 0 0 {name=l147 lab=sn_s1}
C {devices/lab_pin.sym} 20 1980 0 0 {name=l148 lab=VSS}
T {series NMOS of the same NAND} 60 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1980 0 0 {name=MPSN0 W=0.64 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 1950 0 0 {name=l149 lab=VDD}
C {devices/lab_pin.sym} 580 1980 0 0 {name=l150 lab=PHA}
C {devices/lab_pin.sym} 620 2010 0 0 {name=l151 lab=sn_n}
C {devices/lab_pin.sym} 620 1980 0 0 {name=l152 lab=VDD}
T {parallel PMOS of the same NAND} 660 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1980 0 0 {name=MPSN1 W=0.64 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1950 0 0 {name=l153 lab=VDD}
C {devices/lab_pin.sym} 1180 1980 0 0 {name=l154 lab=XC}
C {devices/lab_pin.sym} 1220 2010 0 0 {name=l155 lab=sn_n}
C {devices/lab_pin.sym} 1220 1980 0 0 {name=l156 lab=VDD}
T {parallel PMOS of the same NAND} 1260 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1980 0 0 {name=MPSN2 W=0.64 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 1950 0 0 {name=l157 lab=VDD}
C {devices/lab_pin.sym} 1780 1980 0 0 {name=l158 lab=SPB}
C {devices/lab_pin.sym} 1820 2010 0 0 {name=l159 lab=sn_n}
C {devices/lab_pin.sym} 1820 1980 0 0 {name=l160 lab=VDD}
T {parallel PMOS of the same NAND} 1860 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2200 0 0 {name=MNSN W=0.42 L=0.18 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2170 0 0 {name=l161 lab=SN}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l162 lab=sn_n}
C {devices/lab_pin.sym} 20 2230 0 0 {name=l163 lab=VSS}
C {devices/lab_pin.sym} 20 2200 0 0 {name=l164 lab=VSS}
T {drives SN: 30 fF} 60 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2200 0 0 {name=MPSN W=0.84 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 2170 0 0 {name=l165 lab=VDD}
C {devices/lab_pin.sym} 580 2200 0 0 {name=l166 lab=sn_n}
C {devices/lab_pin.sym} 620 2230 0 0 {name=l167 lab=SN}
C {devices/lab_pin.sym} 620 2200 0 0 {name=l168 lab=VDD}
T {PMOS of the same inverter} 660 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2200 0 0 {name=MNSNB W=0.42 L=0.18 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 2170 0 0 {name=l169 lab=SNB}
C {devices/lab_pin.sym} 1180 2200 0 0 {name=l170 lab=SN}
C {devices/lab_pin.sym} 1220 2230 0 0 {name=l171 lab=VSS}
C {devices/lab_pin.sym} 1220 2200 0 0 {name=l172 lab=VSS}
T {SNB after SN, feeds back to the SP gate} 1260 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2200 0 0 {name=MPSNB W=0.84 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 2170 0 0 {name=l173 lab=VDD}
C {devices/lab_pin.sym} 1780 2200 0 0 {name=l174 lab=SN}
C {devices/lab_pin.sym} 1820 2230 0 0 {name=l175 lab=SNB}
C {devices/lab_pin.sym} 1820 2200 0 0 {name=l176 lab=VDD}
T {PMOS of the same inverter} 1860 2180 0 0 0.2 0.2 {}
