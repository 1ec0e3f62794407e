Laufold supply current by block while converting (the datasheet's breakdown; no row reads it)
* The power bench's run (same sources, input, clock and window), with the macro's blocks instantiated here one
* by one, as spice/laufold.spice and spice/laufold_core.spice wire them, so that each block's VDD pin gets an
* ammeter of its own (ngspice reports the current into a subcircuit's pin only for instances at the top).
* The wiring below must follow those two files; the sum of the blocks is printed beside the VDD source's own
* current (idd_ua), and the two must agree.
* Prints: i_bias_ua, i_noc_ua, i_s1_ua .. i_s5_ua, i_c6_ua, i_seq_ua (mean VDD current of each block over
* 40.5 us to 80.5 us), i_sum_ua, idd_ua, p_active_uw.

.param t_up=0.2u
.include inc/references.inc
.include inc/core.inc

VPD  PD 0 PWL(0 0 0.2u {vdd} 1u {vdd} 1.01u 0)
VINP INPS 0 SIN(0.9 0.245 9.765625k)
VINN INNS 0 SIN(0.9 -0.245 9.765625k)

* one ammeter (0 V) for each block's VDD pin
VABIAS VDD VDD_BIAS 0
VANOC  VDD VDD_NOC 0
VAS1   VDD VDD_S1 0
VAS2   VDD VDD_S2 0
VAS3   VDD VDD_S3 0
VAS4   VDD VDD_S4 0
VAS5   VDD VDD_S5 0
VAC6   VDD VDD_C6 0
VASEQ  VDD VDD_SEQ 0

* laufold_core, its VDD split
XBIAS PD IBO1 IBO2 IBO3 IBO4 IBO5 IBC1 IBC2 IBC3 IBC4 IBC5 IBC6 BIAS_OK VDD_BIAS VSS bias_cgm
XNOC CLKG EN PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB PRESET PRESETB STB1 STB2 VDD_NOC VSS noc_clkgen
XS1 INP INN R1P R1N VCM VREFP VREFN PH1 PH1B PH1E PH1EB PH2 PH2B PRESET PRESETB IBO1 IBC1 Q1 Q1B VDD_S1 VSS
+ fold_stage1
XS2 R1P R1N R2P R2N VCM VREFP VREFN PH2 PH2B PH2E PH2EB PH1 PH1B STB2 PRESET PRESETB IBO2 IBC2 Q2 Q2B VDD_S2 VSS
+ fold_stage
XS3 R2P R2N R3P R3N VCM VREFP VREFN PH1 PH1B PH1E PH1EB PH2 PH2B STB1 PRESET PRESETB IBO3 IBC3 Q3 Q3B VDD_S3 VSS
+ fold_stage
XS4 R3P R3N R4P R4N VCM VREFP VREFN PH2 PH2B PH2E PH2EB PH1 PH1B STB2 PRESET PRESETB IBO4 IBC4 Q4 Q4B VDD_S4 VSS
+ fold_stage
XS5 R4P R4N R5P R5N VCM VREFP VREFN PH1 PH1B PH1E PH1EB PH2 PH2B STB1 PRESET PRESETB IBO5 IBC5 Q5 Q5B VDD_S5 VSS
+ fold_stage
XC6 R5P R5N STB2 Q6 Q6B IBC6 VDD_C6 VSS comparator
* laufold: the sequencer
XSEQ CLK D5 D4 D3 D2 D1 D0 EN Q6 Q5 Q4 Q3 Q2 Q1 PD BIAS_OK CLKG VALID VDD_SEQ VSS laufold_seq

* trtol 1, as the power bench (Laufold design failures, item 13)
.option klu trtol=1
.control
set num_threads=1
save vdd i(vdd) i(vabias) i(vanoc) i(vas1) i(vas2) i(vas3) i(vas4) i(vas5) i(vac6) i(vaseq) valid
tran 0.1u 80.5u uic
meas tran idd_avg avg i(vdd) from=40.5u to=80.5u
meas tran ibias avg i(vabias) from=40.5u to=80.5u
meas tran inoc avg i(vanoc) from=40.5u to=80.5u
meas tran is1 avg i(vas1) from=40.5u to=80.5u
meas tran is2 avg i(vas2) from=40.5u to=80.5u
meas tran is3 avg i(vas3) from=40.5u to=80.5u
meas tran is4 avg i(vas4) from=40.5u to=80.5u
meas tran is5 avg i(vas5) from=40.5u to=80.5u
meas tran ic6 avg i(vac6) from=40.5u to=80.5u
meas tran iseq avg i(vaseq) from=40.5u to=80.5u
meas tran vdd_v avg v(vdd) from=40.5u to=80.5u
let i_bias_ua = ibias * 1e6
let i_noc_ua = inoc * 1e6
let i_s1_ua = is1 * 1e6
let i_s2_ua = is2 * 1e6
let i_s3_ua = is3 * 1e6
let i_s4_ua = is4 * 1e6
let i_s5_ua = is5 * 1e6
let i_c6_ua = ic6 * 1e6
let i_seq_ua = iseq * 1e6
let i_sum_ua = i_bias_ua + i_noc_ua + i_s1_ua + i_s2_ua + i_s3_ua + i_s4_ua + i_s5_ua + i_c6_ua + i_seq_ua
let idd_ua = -idd_avg * 1e6
let p_active_uw = -idd_avg * vdd_v * 1e6
echo "i_bias_ua = $&i_bias_ua"
echo "i_noc_ua = $&i_noc_ua"
echo "i_s1_ua = $&i_s1_ua"
echo "i_s2_ua = $&i_s2_ua"
echo "i_s3_ua = $&i_s3_ua"
echo "i_s4_ua = $&i_s4_ua"
echo "i_s5_ua = $&i_s5_ua"
echo "i_c6_ua = $&i_c6_ua"
echo "i_seq_ua = $&i_seq_ua"
echo "i_sum_ua = $&i_sum_ua"
echo "idd_ua = $&idd_ua"
echo "p_active_uw = $&p_active_uw"
.endc
.end
