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
