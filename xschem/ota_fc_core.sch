v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota_fc_core: the whole of ota_fc (which joins VCMC and VCMG), fully differential folded-cascode OTA with switched-capacitor CMFB, for the flip-around residue stage.
NMOS input pair (input common mode VCM = 0.9 V), PMOS sources, PMOS and NMOS cascodes, NMOS sinks.
INP up moves OUTP up. IBIAS: 0.5 uA sourced into a diode to VSS; all currents are unit counts of it (1.75 uA without IBIAS,
2.25 uA with it, ota bench at four corners).
CMFB (two-phase): CC from each output to VCMC always, and VCMC on to the sinks' gates VCMG (joined by ota_fc);
CR refreshed between VCM and VBN in PHS and put across CC in PHA, so VCMC - VBN follows the output common mode minus VCM. PRESET (phases low): outputs to VCM,
VCMC and the CR bottoms to VBN, the CR tops to VCM: every CMFB capacitor at its operating charge (design review DR2).
IBIAS = 0: every current source is off, no static path.} -800 -1400 0 0 0.3 0.3 {}
C {devices/ipin.sym} -800 -1000 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -800 -970 0 0 {name=p2 lab=INN}
C {devices/opin.sym} -800 -940 0 0 {name=p3 lab=OUTP}
C {devices/opin.sym} -800 -910 0 0 {name=p4 lab=OUTN}
C {devices/ipin.sym} -800 -880 0 0 {name=p5 lab=VCM}
C {devices/iopin.sym} -800 -850 0 0 {name=p6 lab=IBIAS}
C {devices/ipin.sym} -800 -820 0 0 {name=p7 lab=PHS}
C {devices/ipin.sym} -800 -790 0 0 {name=p8 lab=PHSB}
C {devices/ipin.sym} -800 -760 0 0 {name=p9 lab=PHA}
C {devices/ipin.sym} -800 -730 0 0 {name=p10 lab=PHAB}
C {devices/ipin.sym} -800 -700 0 0 {name=p11 lab=PRESET}
C {devices/ipin.sym} -800 -670 0 0 {name=p12 lab=PRESETB}
C {devices/iopin.sym} -800 -640 0 0 {name=p13 lab=VDD}
C {devices/iopin.sym} -800 -610 0 0 {name=p14 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -400 -1200 0 0 {name=MB W=1 L=4 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -380 -1230 0 0 {name=l1 lab=IBIAS}
C {devices/lab_pin.sym} -420 -1200 0 0 {name=l2 lab=IBIAS}
C {devices/lab_pin.sym} -380 -1170 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} -380 -1200 0 0 {name=l4 lab=VSS}
T {mirror input, 0.5 uA: 4 units of W/L = 1/4 (125 nA each); every mirror ratio is a unit count (mult), never a width ratio, since narrow-width Vt shifts spoil W ratios} -355 -1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -1200 0 0 {name=MT W=1 L=4 nf=1 mult=6 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 -1230 0 0 {name=l5 lab=TAIL}
C {devices/lab_pin.sym} 80 -1200 0 0 {name=l6 lab=IBIAS}
C {devices/lab_pin.sym} 120 -1170 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 120 -1200 0 0 {name=l8 lab=VSS}
T {tail 0.75 uA = 6 units; Vdsat about 0.1 V; 280 mV headroom at ss_cold (ota bench, hr_tail)} 145 -1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -1200 0 0 {name=M1 W=10 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -1230 0 0 {name=l9 lab=FN}
C {devices/lab_pin.sym} 580 -1200 0 0 {name=l10 lab=INP}
C {devices/lab_pin.sym} 620 -1170 0 0 {name=l11 lab=TAIL}
C {devices/lab_pin.sym} 620 -1200 0 0 {name=l12 lab=VSS}
T {input pair, 0.375 uA at 37 nA/um: weak inversion, gm/Id near 25/V; 15 um2 for offset sigma 0.9 mV (A_VT 3.4 mV um)} 645 -1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -1200 0 0 {name=M2 W=10 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 -1230 0 0 {name=l13 lab=FP}
C {devices/lab_pin.sym} 1080 -1200 0 0 {name=l14 lab=INN}
C {devices/lab_pin.sym} 1120 -1170 0 0 {name=l15 lab=TAIL}
C {devices/lab_pin.sym} 1120 -1200 0 0 {name=l16 lab=VSS}
T {input pair, as M1 (own instance for its own mismatch)} 1145 -1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -1200 0 0 {name=MBP W=1 L=4 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 -1230 0 0 {name=l17 lab=VBP}
C {devices/lab_pin.sym} 1580 -1200 0 0 {name=l18 lab=IBIAS}
C {devices/lab_pin.sym} 1620 -1170 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1620 -1200 0 0 {name=l20 lab=VSS}
T {0.25 uA = 2 units, sets VBP through the PMOS diode MPB} 1645 -1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -1200 0 0 {name=MPB W=1 L=4 nf=1 mult=2 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 -1170 0 0 {name=l21 lab=VBP}
C {devices/lab_pin.sym} 2080 -1200 0 0 {name=l22 lab=VBP}
C {devices/lab_pin.sym} 2120 -1230 0 0 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 2120 -1200 0 0 {name=l24 lab=VDD}
T {PMOS diode, 2 units of W/L = 1/4 at 0.25 uA; the PMOS sources are 5 of the same unit} 2145 -1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -1000 0 0 {name=MPP W=1 L=4 nf=1 mult=5 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -380 -970 0 0 {name=l25 lab=FP}
C {devices/lab_pin.sym} -420 -1000 0 0 {name=l26 lab=VBP}
C {devices/lab_pin.sym} -380 -1030 0 0 {name=l27 lab=VDD}
C {devices/lab_pin.sym} -380 -1000 0 0 {name=l28 lab=VDD}
T {PMOS source 0.625 uA = 5/2 x MBP: 0.375 uA to the input device, 0.25 uA to the cascode branch; L = 4 for ro} -355 -1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -1000 0 0 {name=MPN W=1 L=4 nf=1 mult=5 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 -970 0 0 {name=l29 lab=FN}
C {devices/lab_pin.sym} 80 -1000 0 0 {name=l30 lab=VBP}
C {devices/lab_pin.sym} 120 -1030 0 0 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 120 -1000 0 0 {name=l32 lab=VDD}
T {PMOS source, as MPP} 145 -1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -1000 0 0 {name=MPCP W=2 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -970 0 0 {name=l33 lab=OUTP}
C {devices/lab_pin.sym} 580 -1000 0 0 {name=l34 lab=VCP}
C {devices/lab_pin.sym} 620 -1030 0 0 {name=l35 lab=FP}
C {devices/lab_pin.sym} 620 -1000 0 0 {name=l36 lab=VDD}
T {PMOS cascode 0.25 uA, lvt W/L = 2/0.5: low |Vt| lets VCP sit where both MPP and the cascode keep Vsd at +0.3 V swing} 645 -1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -1000 0 0 {name=MPCN W=2 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 -970 0 0 {name=l37 lab=OUTN}
C {devices/lab_pin.sym} 1080 -1000 0 0 {name=l38 lab=VCP}
C {devices/lab_pin.sym} 1120 -1030 0 0 {name=l39 lab=FN}
C {devices/lab_pin.sym} 1120 -1000 0 0 {name=l40 lab=VDD}
T {PMOS cascode, as MPCP} 1145 -1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -1000 0 0 {name=MNCP W=2 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 -1030 0 0 {name=l41 lab=OUTP}
C {devices/lab_pin.sym} 1580 -1000 0 0 {name=l42 lab=VCN}
C {devices/lab_pin.sym} 1620 -970 0 0 {name=l43 lab=SP}
C {devices/lab_pin.sym} 1620 -1000 0 0 {name=l44 lab=VSS}
T {NMOS cascode 0.25 uA, lvt W/L = 2/0.5: low Vgs leaves the sink Vds at -0.3 V swing (189 mV or more, ota bench at four corners)} 1645 -1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 -1000 0 0 {name=MNCN W=2 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 -1030 0 0 {name=l45 lab=OUTN}
C {devices/lab_pin.sym} 2080 -1000 0 0 {name=l46 lab=VCN}
C {devices/lab_pin.sym} 2120 -970 0 0 {name=l47 lab=SN}
C {devices/lab_pin.sym} 2120 -1000 0 0 {name=l48 lab=VSS}
T {NMOS cascode, as MNCP} 2145 -1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 -800 0 0 {name=MNSP W=1 L=4 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -380 -830 0 0 {name=l49 lab=SP}
C {devices/lab_pin.sym} -380 -770 0 0 {name=l51 lab=VSS}
C {devices/lab_pin.sym} -380 -800 0 0 {name=l52 lab=VSS}
T {NMOS sink 0.25 uA = 2 units at VCMG = VCMC = VBN; its gate VCMG is the CMFB control, joined to VCMC in ota_fc; the two sinks put 84 to 88 fF on VCMG (ota bench, cg_vcmg_ff, four corners)} -355 -845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -800 0 0 {name=MNSN W=1 L=4 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 -830 0 0 {name=l53 lab=SN}
C {devices/lab_pin.sym} 120 -770 0 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 120 -800 0 0 {name=l56 lab=VSS}
T {NMOS sink, as MNSP} 145 -845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -800 0 0 {name=MBC W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -830 0 0 {name=l57 lab=VCP}
C {devices/lab_pin.sym} 580 -800 0 0 {name=l58 lab=IBIAS}
C {devices/lab_pin.sym} 620 -770 0 0 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 620 -800 0 0 {name=l60 lab=VSS}
T {125 nA = 1 unit for the PMOS cascode bias} 645 -845 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -800 0 0 {name=MPCB W=0.42 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 -770 0 0 {name=l61 lab=VCP}
C {devices/lab_pin.sym} 1080 -800 0 0 {name=l62 lab=VCP}
C {devices/lab_pin.sym} 1120 -830 0 0 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 1120 -800 0 0 {name=l64 lab=VDD}
T {PMOS cascode bias diode, lvt W/L = 0.42/4 at 125 nA: at +0.3 V swing MPP keeps 227 mV or more of Vsd, the cascode 137 mV or more (ota bench, four corners)} 1145 -845 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -800 0 0 {name=MPNB W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 -770 0 0 {name=l65 lab=VCN}
C {devices/lab_pin.sym} 1580 -800 0 0 {name=l66 lab=VBP}
C {devices/lab_pin.sym} 1620 -830 0 0 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 1620 -800 0 0 {name=l68 lab=VDD}
T {125 nA = 1 PMOS unit (VBP) for the NMOS cascode bias} 1645 -845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -800 0 0 {name=MNCB W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 -830 0 0 {name=l69 lab=VCN}
C {devices/lab_pin.sym} 2080 -800 0 0 {name=l70 lab=VCN}
C {devices/lab_pin.sym} 2120 -770 0 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 2120 -800 0 0 {name=l72 lab=VSS}
T {NMOS cascode bias diode W/L = 0.42/8 at 125 nA: Vgs above the lvt cascode's by the sink's Vds} 2145 -845 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 -600 0 0 {name=CCP W=3 L=3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} -400 -630 0 0 {name=l73 lab=VCMC}
C {devices/lab_pin.sym} -400 -570 0 0 {name=l74 lab=OUTP}
T {CMFB sense 21 fF; with CR beside it in PHA, 61 fF from the outputs against the sinks' 84 to 88 fF of gate: CM feedback 0.4, CM crossover 0.75 to 2.3 MHz,
CM margin 87.5 deg or more at four corners (ota bench); more would load the differential output for margin not needed. Bottom plate (met3) on the low-impedance output} -355 -645 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -600 0 0 {name=CCN W=3 L=3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 100 -630 0 0 {name=l75 lab=VCMC}
C {devices/lab_pin.sym} 100 -570 0 0 {name=l76 lab=OUTN}
T {CMFB sense, as CCP} 145 -645 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -600 0 0 {name=CRP W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -630 0 0 {name=l77 lab=BP}
C {devices/lab_pin.sym} 600 -570 0 0 {name=l78 lab=AP}
T {CMFB refresh 9.5 fF: corrects 30 % of an error a cycle; held at its charge by PRESET} 645 -645 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -600 0 0 {name=CRN W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -630 0 0 {name=l79 lab=BN}
C {devices/lab_pin.sym} 1100 -570 0 0 {name=l80 lab=AN}
T {CMFB refresh, as CRP} 1145 -645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -600 0 0 {name=S1PN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 -630 0 0 {name=l81 lab=AP}
C {devices/lab_pin.sym} 1580 -600 0 0 {name=l82 lab=PHS}
C {devices/lab_pin.sym} 1620 -570 0 0 {name=l83 lab=VCM}
C {devices/lab_pin.sym} 1620 -600 0 0 {name=l84 lab=VSS}
T {refresh: CRP top to VCM in PHS (NMOS half, lvt: on at 0.9 V with 1.62 V gate drive)} 1645 -645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -600 0 0 {name=S1PP W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 -570 0 0 {name=l85 lab=VCM}
C {devices/lab_pin.sym} 2080 -600 0 0 {name=l86 lab=PHSB}
C {devices/lab_pin.sym} 2120 -630 0 0 {name=l87 lab=AP}
C {devices/lab_pin.sym} 2120 -600 0 0 {name=l88 lab=VDD}
T {refresh: CRP top to VCM in PHS (PMOS half, lvt: |Vt| 0.5 V leaves 0.4 V of drive at 0.9 V)} 2145 -645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 -400 0 0 {name=S1NN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -380 -430 0 0 {name=l89 lab=AN}
C {devices/lab_pin.sym} -420 -400 0 0 {name=l90 lab=PHS}
C {devices/lab_pin.sym} -380 -370 0 0 {name=l91 lab=VCM}
C {devices/lab_pin.sym} -380 -400 0 0 {name=l92 lab=VSS}
T {refresh: CRN top to VCM in PHS (NMOS half, lvt: on at 0.9 V with 1.62 V gate drive)} -355 -445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -400 0 0 {name=S1NP W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 -370 0 0 {name=l93 lab=VCM}
C {devices/lab_pin.sym} 80 -400 0 0 {name=l94 lab=PHSB}
C {devices/lab_pin.sym} 120 -430 0 0 {name=l95 lab=AN}
C {devices/lab_pin.sym} 120 -400 0 0 {name=l96 lab=VDD}
T {refresh: CRN top to VCM in PHS (PMOS half, lvt: |Vt| 0.5 V leaves 0.4 V of drive at 0.9 V)} 145 -445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -400 0 0 {name=S2P W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -430 0 0 {name=l97 lab=BP}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l98 lab=PHS}
C {devices/lab_pin.sym} 620 -370 0 0 {name=l99 lab=IBIAS}
C {devices/lab_pin.sym} 620 -400 0 0 {name=l100 lab=VSS}
T {refresh: CRP bottom to VBN in PHS} 645 -445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -400 0 0 {name=S2N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 -430 0 0 {name=l101 lab=BN}
C {devices/lab_pin.sym} 1080 -400 0 0 {name=l102 lab=PHS}
C {devices/lab_pin.sym} 1120 -370 0 0 {name=l103 lab=IBIAS}
C {devices/lab_pin.sym} 1120 -400 0 0 {name=l104 lab=VSS}
T {refresh: CRN bottom to VBN in PHS} 1145 -445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -400 0 0 {name=S3PN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 -430 0 0 {name=l105 lab=AP}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=l106 lab=PHA}
C {devices/lab_pin.sym} 1620 -370 0 0 {name=l107 lab=OUTP}
C {devices/lab_pin.sym} 1620 -400 0 0 {name=l108 lab=VSS}
T {share: CRP top to OUTP in PHA (NMOS half, lvt: on at 0.9 V with 1.62 V gate drive)} 1645 -445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -400 0 0 {name=S3PP W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 -370 0 0 {name=l109 lab=OUTP}
C {devices/lab_pin.sym} 2080 -400 0 0 {name=l110 lab=PHAB}
C {devices/lab_pin.sym} 2120 -430 0 0 {name=l111 lab=AP}
C {devices/lab_pin.sym} 2120 -400 0 0 {name=l112 lab=VDD}
T {share: CRP top to OUTP in PHA (PMOS half, lvt: |Vt| 0.5 V leaves 0.4 V of drive at 0.9 V)} 2145 -445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 -200 0 0 {name=S3NN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -380 -230 0 0 {name=l113 lab=AN}
C {devices/lab_pin.sym} -420 -200 0 0 {name=l114 lab=PHA}
C {devices/lab_pin.sym} -380 -170 0 0 {name=l115 lab=OUTN}
C {devices/lab_pin.sym} -380 -200 0 0 {name=l116 lab=VSS}
T {share: CRN top to OUTN in PHA (NMOS half, lvt: on at 0.9 V with 1.62 V gate drive)} -355 -245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -200 0 0 {name=S3NP W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 -170 0 0 {name=l117 lab=OUTN}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l118 lab=PHAB}
C {devices/lab_pin.sym} 120 -230 0 0 {name=l119 lab=AN}
C {devices/lab_pin.sym} 120 -200 0 0 {name=l120 lab=VDD}
T {share: CRN top to OUTN in PHA (PMOS half, lvt: |Vt| 0.5 V leaves 0.4 V of drive at 0.9 V)} 145 -245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -200 0 0 {name=S4P W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l121 lab=BP}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l122 lab=PHA}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l123 lab=VCMC}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l124 lab=VSS}
T {share: CRP bottom to VCMC in PHA} 645 -245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -200 0 0 {name=S4N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 -230 0 0 {name=l125 lab=BN}
C {devices/lab_pin.sym} 1080 -200 0 0 {name=l126 lab=PHA}
C {devices/lab_pin.sym} 1120 -170 0 0 {name=l127 lab=VCMC}
C {devices/lab_pin.sym} 1120 -200 0 0 {name=l128 lab=VSS}
T {share: CRN bottom to VCMC in PHA} 1145 -245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -200 0 0 {name=S5PN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 -230 0 0 {name=l129 lab=OUTP}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l130 lab=PRESET}
C {devices/lab_pin.sym} 1620 -170 0 0 {name=l131 lab=VCM}
C {devices/lab_pin.sym} 1620 -200 0 0 {name=l132 lab=VSS}
T {preset: OUTP to VCM (NMOS half, lvt: on at 0.9 V with 1.62 V gate drive)} 1645 -245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -200 0 0 {name=S5PP W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 -170 0 0 {name=l133 lab=VCM}
C {devices/lab_pin.sym} 2080 -200 0 0 {name=l134 lab=PRESETB}
C {devices/lab_pin.sym} 2120 -230 0 0 {name=l135 lab=OUTP}
C {devices/lab_pin.sym} 2120 -200 0 0 {name=l136 lab=VDD}
T {preset: OUTP to VCM (PMOS half, lvt: |Vt| 0.5 V leaves 0.4 V of drive at 0.9 V)} 2145 -245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 0 0 0 {name=S5NN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -380 -30 0 0 {name=l137 lab=OUTN}
C {devices/lab_pin.sym} -420 0 0 0 {name=l138 lab=PRESET}
C {devices/lab_pin.sym} -380 30 0 0 {name=l139 lab=VCM}
C {devices/lab_pin.sym} -380 0 0 0 {name=l140 lab=VSS}
T {preset: OUTN to VCM (NMOS half, lvt: on at 0.9 V with 1.62 V gate drive)} -355 -45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 0 0 0 {name=S5NP W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 30 0 0 {name=l141 lab=VCM}
C {devices/lab_pin.sym} 80 0 0 0 {name=l142 lab=PRESETB}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l143 lab=OUTN}
C {devices/lab_pin.sym} 120 0 0 0 {name=l144 lab=VDD}
T {preset: OUTN to VCM (PMOS half, lvt: |Vt| 0.5 V leaves 0.4 V of drive at 0.9 V)} 145 -45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=S6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l145 lab=VCMC}
C {devices/lab_pin.sym} 580 0 0 0 {name=l146 lab=PRESET}
C {devices/lab_pin.sym} 620 30 0 0 {name=l147 lab=IBIAS}
C {devices/lab_pin.sym} 620 0 0 0 {name=l148 lab=VSS}
T {preset: VCMC to VBN, so CC holds VCM - VBN} 645 -45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 0 0 0 {name=S7PN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l149 lab=AP}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l150 lab=PRESET}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l151 lab=VCM}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l152 lab=VSS}
T {preset: CRP top to VCM (NMOS half, lvt: on at 0.9 V with 1.62 V gate drive)} 1145 -45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=S7PP W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l153 lab=VCM}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l154 lab=PRESETB}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l155 lab=AP}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l156 lab=VDD}
T {preset: CRP top to VCM (PMOS half, lvt: |Vt| 0.5 V leaves 0.4 V of drive at 0.9 V)} 1645 -45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 0 0 0 {name=S7NN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l157 lab=AN}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l158 lab=PRESET}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l159 lab=VCM}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l160 lab=VSS}
T {preset: CRN top to VCM (NMOS half, lvt: on at 0.9 V with 1.62 V gate drive)} 2145 -45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 200 0 0 {name=S7NP W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -380 230 0 0 {name=l161 lab=VCM}
C {devices/lab_pin.sym} -420 200 0 0 {name=l162 lab=PRESETB}
C {devices/lab_pin.sym} -380 170 0 0 {name=l163 lab=AN}
C {devices/lab_pin.sym} -380 200 0 0 {name=l164 lab=VDD}
T {preset: CRN top to VCM (PMOS half, lvt: |Vt| 0.5 V leaves 0.4 V of drive at 0.9 V)} -355 155 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 200 0 0 {name=S8P W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 170 0 0 {name=l165 lab=BP}
C {devices/lab_pin.sym} 80 200 0 0 {name=l166 lab=PRESET}
C {devices/lab_pin.sym} 120 230 0 0 {name=l167 lab=IBIAS}
C {devices/lab_pin.sym} 120 200 0 0 {name=l168 lab=VSS}
T {preset: CRP bottom to VBN} 145 155 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 200 0 0 {name=S8N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 170 0 0 {name=l169 lab=BN}
C {devices/lab_pin.sym} 580 200 0 0 {name=l170 lab=PRESET}
C {devices/lab_pin.sym} 620 230 0 0 {name=l171 lab=IBIAS}
C {devices/lab_pin.sym} 620 200 0 0 {name=l172 lab=VSS}
T {preset: CRN bottom to VBN} 645 155 0 0 0.15 0.15 {}
C {devices/iopin.sym} -800 -580 0 0 {name=p15 lab=VCMC}
C {devices/iopin.sym} -800 -550 0 0 {name=p16 lab=VCMG}
C {devices/lab_pin.sym} -500 -800 0 0 {name=l54 lab=VCMG}
N -420 -800 -500 -800 {lab=VCMG}
N 80 -800 80 -750 {lab=VCMG}
N -500 -750 80 -750 {lab=VCMG}
N -500 -800 -500 -750 {lab=VCMG}
T {VCMC (the CMFB capacitors) and VCMG (the sink gates) are ports: ota_fc joins them; the ota bench breaks the
common-mode loop between them with its loop probe (Tian's voltage and current injection), so that no probe
element sits in the product's cell} -460 -720 0 0 0.15 0.15 {}
