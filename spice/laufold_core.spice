* laufold_core: the analog core of Laufold: bias, clock generator, five folding stages and the sixth comparator.
*
* Odd stages sample in phase 1 (CLKG high) and amplify in phase 2; even stages the reverse. The sixth
* comparator tracks stage 5's residue in phase 2 and decides at its end.
*
* Ports: INP INN            differential input, +-0.5 V around VCM
*        VREFP VREFN VCM    bench references (VCM +- 0.25 V, 0.9 V)
*        CLKG EN            gated clock and enable from the sequencer (EN = 0 parks the clocks, PRESET = 1)
*        PD                 1 = powered down (bias off)
*        Q1..Q6             the decisions s1..s6, to the sequencer
*        BIAS_OK            bias current present, to the sequencer
.subckt laufold_core INP INN VREFP VREFN VCM CLKG EN PD Q1 Q2 Q3 Q4 Q5 Q6 BIAS_OK VDD VSS

XBIAS PD IBO1 IBO2 IBO3 IBO4 IBO5 IBC1 IBC2 IBC3 IBC4 IBC5 IBC6 BIAS_OK VDD VSS bias_cgm
XNOC CLKG EN PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB PRESET PRESETB STB1 STB2 VDD VSS noc_clkgen

XS1 INP INN R1P R1N VCM VREFP VREFN PH1 PH1B PH1E PH1EB PH2 PH2B PRESET PRESETB IBO1 IBC1 Q1 Q1B VDD VSS
+ fold_stage1
XS2 R1P R1N R2P R2N VCM VREFP VREFN PH2 PH2B PH2E PH2EB PH1 PH1B STB2 PRESET PRESETB IBO2 IBC2 Q2 Q2B VDD VSS
+ fold_stage
XS3 R2P R2N R3P R3N VCM VREFP VREFN PH1 PH1B PH1E PH1EB PH2 PH2B STB1 PRESET PRESETB IBO3 IBC3 Q3 Q3B VDD VSS
+ fold_stage
XS4 R3P R3N R4P R4N VCM VREFP VREFN PH2 PH2B PH2E PH2EB PH1 PH1B STB2 PRESET PRESETB IBO4 IBC4 Q4 Q4B VDD VSS
+ fold_stage
XS5 R4P R4N R5P R5N VCM VREFP VREFN PH1 PH1B PH1E PH1EB PH2 PH2B STB1 PRESET PRESETB IBO5 IBC5 Q5 Q5B VDD VSS
+ fold_stage

* sixth bit: stage 5's residue, written in phase 2's strobe (as stages 2 and 4)
XC6 R5P R5N STB2 Q6 Q6B IBC6 VDD VSS comparator
.ends laufold_core
