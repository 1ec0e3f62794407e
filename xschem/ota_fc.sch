v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota_fc: the stage's folded-cascode OTA with switched-capacitor CMFB (ota_fc_core, where every device and its
reason are), with the CMFB control VCMC joined to the sinks' gates VCMG. The core keeps the two apart as ports so
that the ota bench can break the common-mode loop there (design review RV6).} -800 -1150 0 0 0.2 0.2 {}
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
C {ota_fc_core.sym} -400 -800 0 0 {name=xcore}
C {devices/lab_pin.sym} -500 -940 0 0 {name=l1 lab=INP}
C {devices/lab_pin.sym} -500 -912 0 0 {name=l2 lab=INN}
C {devices/lab_pin.sym} -300 -840 0 1 {name=l3 lab=OUTP}
C {devices/lab_pin.sym} -300 -760 0 1 {name=l4 lab=OUTN}
C {devices/lab_pin.sym} -500 -884 0 0 {name=l5 lab=VCM}
C {devices/lab_pin.sym} -380 -980 0 0 {name=l6 lab=IBIAS}
C {devices/lab_pin.sym} -500 -856 0 0 {name=l7 lab=PHS}
C {devices/lab_pin.sym} -500 -828 0 0 {name=l8 lab=PHSB}
C {devices/lab_pin.sym} -500 -800 0 0 {name=l9 lab=PHA}
C {devices/lab_pin.sym} -500 -772 0 0 {name=l10 lab=PHAB}
C {devices/lab_pin.sym} -500 -744 0 0 {name=l11 lab=PRESET}
C {devices/lab_pin.sym} -500 -716 0 0 {name=l12 lab=PRESETB}
C {devices/lab_pin.sym} -420 -980 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} -400 -620 0 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} -360 -620 0 0 {name=l15 lab=VCMC}
C {devices/lab_pin.sym} -340 -620 0 0 {name=l16 lab=VCMC}
