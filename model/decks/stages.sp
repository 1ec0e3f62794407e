Laufold model fit: the five folding stages side by side, each on its own DC inputs
* A block simulation of the model bench (model/fit.py fills the @@...@@ fields and writes the deck into the
* run's folder). The five stages of laufold_core (stage 1 as drawn and extracted where signoff supplies its
* layout), the bias and the clock generator, clocked as in the converter, but each stage fed from its own
* differential source instead of the stage before, so that every stage is measured at inputs chosen for it.
* Each stage's output carries what it carries in the converter: the next stage's input network (its input
* and top-plate switches, sampling capacitors and estimated wire loads, clocked by the next stage's phases);
* stage 5 drives the sixth comparator.
* Timing as in the converter after a wake-up: PD falls at 0.3 us, EN rises at 2.5 us (a CLK falling edge,
* as the sequencer raises it), CLKG runs from 4.5 us (rising) with the 4 us period: odd stages sample while
* CLKG is high and hold at its fall (6.5 us + 4 j us for sample j), even stages sample while it is low and
* hold at its rise (8.5 us + 4 j us); each amplifies the next half period. Odd stages' inputs change at
* 3.5 us + 4 j us, even stages' at 5.5 us + 4 j us, each in the middle of the stage's amplify phase, when its
* input switches are open.
* The measures (written by model/fit.py) read each stage's differential output at the end of its amplify
* phase and 400 ns and 800 ns before (settling), and its decision Q.

.param vcm=0.9
@@HEADER@@
@@NETLIST@@
* the levels above the leaves that signoff's netlist does not hold (fold_residue, fold_s1_hold, fold_stage)
@@LEVELS@@

* the input network of a later stage, as a load on the stage before it (as in fold_stage and fold_residue)
.subckt stage_load INP INN VCM PHS PHSB PHSE PHSEB VDD VSS
XSIPS INP BSP PHS PHSB VDD VSS tgate_s
XSIPF INP BFP PHS PHSB VDD VSS tgate_s
XSINS INN BSN PHS PHSB VDD VSS tgate_s
XSINF INN BFN PHS PHSB VDD VSS tgate_s
XCSP TP BSP sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCFP TP BFP sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCSN TN BSN sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCFN TN BFN sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XSTP TP VCM PHSE PHSEB VDD VSS tgate_s
XSTN TN VCM PHSE PHSEB VDD VSS tgate_s
XCWTP TP VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XCWTN TN VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
.ends stage_load

* supply and references as the converter benches have them (pad and wiring resistance, no decoupling)
VDD  VDD 0 PWL(0 0 0.2u {vdd})
VSS  VSS 0 0
VCMS VCMS 0 PWL(0 0 0.2u 0.9)
RCM  VCMS VCM 20
VRP  VREFPS 0 PWL(0 0 0.2u 1.15)
RRP  VREFPS VREFP 20
VRN  VREFNS 0 PWL(0 0 0.2u 0.65)
RRN  VREFNS VREFN 20
VPD  PD 0 PWL(0 0 0.2u {vdd} 0.3u {vdd} 0.31u 0)
VEN  EN 0 PWL(0 0 2.5u 0 2.502u {vdd})
* CLKG and EN as the sequencer gives them (2 ns edges; the converter benches drive them through kit cells)
VCLK CLKG 0 PULSE(0 {vdd} 4.5u 2n 2n 1.998u 4u)

XBIAS PD IBO1 IBO2 IBO3 IBO4 IBO5 IBC1 IBC2 IBC3 IBC4 IBC5 IBC6 BIAS_OK VDD VSS bias_cgm
XNOC CLKG EN PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB PRESET PRESETB STB1 STB2 VDD VSS noc_clkgen

* stage k's input: differential sources S<k>P, S<k>N = VCM +- x_k/2 (written by the fit, one value a sample),
* through 1 kohm a side (stage 1: the converter's driver; later stages: of the order of the stage before's
* output switches). Plain PWL sources: behavioural sources here made the run three times slower.
R1P S1P I1P 1k
R1N S1N I1N 1k
R2P S2P I2P 1k
R2N S2N I2N 1k
R3P S3P I3P 1k
R3N S3N I3N 1k
R4P S4P I4P 1k
R4N S4N I4N 1k
R5P S5P I5P 1k
R5N S5N I5N 1k

XS1 I1P I1N O1P O1N VCM VREFP VREFN PH1 PH1B PH1E PH1EB PH2 PH2B PRESET PRESETB IBO1 IBC1 Q1 Q1B VDD VSS
+ fold_stage1
XS2 I2P I2N O2P O2N VCM VREFP VREFN PH2 PH2B PH2E PH2EB PH1 PH1B STB2 PRESET PRESETB IBO2 IBC2 Q2 Q2B VDD VSS
+ fold_stage
XS3 I3P I3N O3P O3N VCM VREFP VREFN PH1 PH1B PH1E PH1EB PH2 PH2B STB1 PRESET PRESETB IBO3 IBC3 Q3 Q3B VDD VSS
+ fold_stage
XS4 I4P I4N O4P O4N VCM VREFP VREFN PH2 PH2B PH2E PH2EB PH1 PH1B STB2 PRESET PRESETB IBO4 IBC4 Q4 Q4B VDD VSS
+ fold_stage
XS5 I5P I5N O5P O5N VCM VREFP VREFN PH1 PH1B PH1E PH1EB PH2 PH2B STB1 PRESET PRESETB IBO5 IBC5 Q5 Q5B VDD VSS
+ fold_stage
* loads: the next stage's input network (stages 2 and 4 sample in phase 2, stages 3 and 5 in phase 1)
XL1 O1P O1N VCM PH2 PH2B PH2E PH2EB VDD VSS stage_load
XL2 O2P O2N VCM PH1 PH1B PH1E PH1EB VDD VSS stage_load
XL3 O3P O3N VCM PH2 PH2B PH2E PH2EB VDD VSS stage_load
XL4 O4P O4N VCM PH1 PH1B PH1E PH1EB VDD VSS stage_load
XC6 O5P O5N STB2 Q6 Q6B IBC6 VDD VSS comparator

* the inputs, one value a sample (model/fit.py)
@@INPUTS@@

* Gear and trtol = 1, as the converter benches run (their XSPICE devices set trtol to 1; design failures,
* items 9, 21 and 35): at the default of 7 this deck's latches took the wrong sign for inputs far from their
* thresholds (the sixth comparator for a residue 62 mV below its threshold at tt; stage 1 for +0.12 V in a
* mismatch sample at ff_hot).
.option klu method=gear trtol=1
.control
set num_threads=1
save @@SAVES@@
tran 0.1u @@TSTOP@@ uic
@@MEASURES@@
.endc
.end
