v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota_fc: the stage's folded-cascode OTA with switched-capacitor CMFB (ota_fc_core, where every device and its
reason are), with the CMFB control VCMC joined to the sinks' gates VCMG. The core keeps the two apart as ports so
that the ota bench can break the common-mode loop there (design review RV6).} -300 -420 0 0 0.2 0.2 {}
C {devices/ipin.sym} -160 -140 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -160 -112 0 0 {name=p2 lab=INN}
C {devices/opin.sym} 160 -40 0 0 {name=p10 lab=OUTP}
C {devices/opin.sym} 160 40 0 0 {name=p11 lab=OUTN}
C {devices/ipin.sym} -160 -84 0 0 {name=p3 lab=VCM}
C {devices/iopin.sym} 20 -240 3 0 {name=p12 lab=IBIAS}
C {devices/ipin.sym} -160 -56 0 0 {name=p4 lab=PHS}
C {devices/ipin.sym} -160 -28 0 0 {name=p5 lab=PHSB}
C {devices/ipin.sym} -160 0 0 0 {name=p6 lab=PHA}
C {devices/ipin.sym} -160 28 0 0 {name=p7 lab=PHAB}
C {devices/ipin.sym} -160 56 0 0 {name=p8 lab=PRESET}
C {devices/ipin.sym} -160 84 0 0 {name=p9 lab=PRESETB}
C {devices/iopin.sym} -20 -240 3 0 {name=p13 lab=VDD}
C {devices/iopin.sym} 0 240 1 0 {name=p14 lab=VSS}
C {ota_fc_core.sym} 0 0 0 0 {name=xcore}
N -160 -140 -100 -140 {}
N -160 -112 -100 -112 {}
N -160 -84 -100 -84 {}
N -160 -56 -100 -56 {}
N -160 -28 -100 -28 {}
N -160 0 -100 0 {}
N -160 28 -100 28 {}
N -160 56 -100 56 {}
N -160 84 -100 84 {}
N 100 -40 160 -40 {}
N 100 40 160 40 {}
N 20 -180 20 -240 {}
N -20 -180 -20 -240 {}
N 0 180 0 240 {}
N 40 180 40 220 {}
N 40 220 60 220 {}
C {devices/lab_wire.sym} 50 220 0 0 {name=l1 sig_type=std_logic lab=VCMC}
N 60 220 60 180 {}
T {VCMC joined to VCMG} 70 210 0 0 0.15 0.15 {}
