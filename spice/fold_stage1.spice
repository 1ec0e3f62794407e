* fold_stage1: the first Laufold folding stage, the drawn core (its own cell: stage 1 is drawn and extracted).
*
* Its input moves while it is sampled (design review DR5, RV1):
*  - the input switches are tgate_in1, and
*  - the comparator decides on a held copy of the input: a replica sample-and-hold (fold_s1_hold, below) that
*    freezes at the sampling instant (PHSE falling) through the same resistance-capacitance as the sampled
*    charge, so that the comparator and the sampling capacitors hold the same value.
* The comparator's preamplifier is reset while PHSE is high and amplifies the held value from zero once PHSE
* falls; it latches when the amplify phase starts (LAT = PHA rising), after the early lead and the non-overlap,
* so it decides on a settled, held input whatever it decided last. The bit driver sees the new decision a few
* ns into PHA; until then the reference switches may close on the old one, which only costs the OTA a short
* excursion (the top plates' charge is conserved).
*
* Ports as fold_stage, with INP INN the converter's input.
.subckt fold_stage1 INP INN OUTP OUTN VCM VREFP VREFN PHS PHSB PHSE PHSEB PHA PHAB
+ PRESET PRESETB IBOTA IBCMP Q QB VDD VSS

* input switches, one for each capacitor
XSIPS INP BSP PHS PHSB VDD VSS tgate_in1
XSIPF INP BFP PHS PHSB VDD VSS tgate_in1
XSINS INN BSN PHS PHSB VDD VSS tgate_in1
XSINF INN BFN PHS PHSB VDD VSS tgate_in1

XRES BSP BFP BSN BFN OUTP OUTN VCM VREFP VREFN PHSE PHSEB PHS PHSB PHA PHAB PRESET PRESETB IBOTA Q QB
+ TP TN OUTAP OUTAN VDD VSS fold_residue

* replica sample-and-hold in front of the comparator, frozen with the sampled charge
XHLD INP INN HP HN VCM PHSE PHSEB VDD VSS fold_s1_hold

* comparator: s1 = (x > 0) of the held input; preamplifier reset while PHSE is high, latched as PHA rises
XCMP HP HN PHSE PHSEB PHA Q QB IBCMP VDD VSS comparator_s1
.ends fold_stage1

* fold_s1_hold: replica sample-and-hold of stage 1's sampler, the comparator's input network.
*
* Each sampling capacitor C = 100 fF of stage 1 is charged through its own tgate_in1 (R_in1) and, from its top
* plate, through the top-plate switch tgate_s (R_s) that it shares with its partner, so its charge lags the
* input by about (R_in1 + 2 R_s) C: 5 ns at tt, 16 ns at ss_cold with a 2 kOhm source (the cmp bench,
* sampler_lag_ns). R_s dominates and grows faster than R_in1 toward ss_cold (R_s/R_in1 about 1.6 at tt, 2.4 at
* ss_cold), so a tgate_in1 alone into a capacitor cannot track it at every corner. The replica halves the
* resistance and doubles the capacitance with the same devices: two tgate_in1 in parallel, always closed
* (R_in1/2), then one tgate_s (R_s) switched by PHSE like the top-plate switch, so it also opens at the same
* instant, at the same level (VCM at a zero crossing) and with the same device. It holds 2 C = 206 fF: the
* comparator's input pair (130 to 155 fF at a zero crossing over the corners, from the replica's lag) and a
* 5.5 x 5.5 um MIM (65 fF). On a 0.39 V/us input after a full-scale decision of the other sign, the decision
* then agrees with the sampled charge within 0.35 mV at tt and 1.0 mV at ss_cold beyond the comparator's
* offset, worst of 30 mismatch samples (the cmp bench, slew_err_mv). The hold capacitors go to VCM, as the
* sampling capacitors' top plates do while they track.
* Ports: INP INN     the stage's input
*        HP HN       the held copy, into the comparator
*        PHSE PHSEB  early sample phase: tracks while high, holds from its fall
.subckt fold_s1_hold INP INN HP HN VCM PHSE PHSEB VDD VSS
* R_in1/2: two tgate_in1 in parallel, always closed
XRAP INP RP VDD VSS VDD VSS tgate_in1
XRBP INP RP VDD VSS VDD VSS tgate_in1
XRAN INN RN VDD VSS VDD VSS tgate_in1
XRBN INN RN VDD VSS VDD VSS tgate_in1
* R_s and the hold switch: tgate_s on PHSE, as the top-plate switch
XRHP RP HP PHSE PHSEB VDD VSS tgate_s
XRHN RN HN PHSE PHSEB VDD VSS tgate_s
* hold capacitance: this MIM (65 fF) and the comparator's input make 2 C
XCHP HP VCM sky130_fd_pr__cap_mim_m3_1 W=5.5 L=5.5 MF=1 m=1
XCHN HN VCM sky130_fd_pr__cap_mim_m3_1 W=5.5 L=5.5 MF=1 m=1
.ends fold_s1_hold
