* fold_stage1: the first Laufold folding stage, the drawn core (its own cell: stage 1 is drawn and extracted).
*
* Its input moves while it is sampled, so (design review DR5):
*  - the input switches are tgate_in1 (time constant <= 20 ns with 100 fF over 0.6-1.2 V at ss_cold), and
*  - the comparator sees the input through a replica of the sampling RC (one tgate_in1, always closed, and a
*    100 fF MIM to VCM), so that the comparator and the sampled charge see the same delayed input.
* The comparator tracks while PHSE is high and decides when PHSE falls (LAT = PHSEB rises): the same instant
* at which the top plates open and the charge is sampled.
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

* replica of the sampling RC in front of the comparator (DR5): same switch, same 100 fF to VCM
XRRP INP CRP VDD VSS VDD VSS tgate_in1
XRRN INN CRN VDD VSS VDD VSS tgate_in1
XCRP CRP VCM sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCRN CRN VCM sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1

* comparator: s1 = (x > 0), decided as PHSE falls
XCMP CRP CRN PHSEB Q QB IBCMP VDD VSS comparator_s1
.ends fold_stage1
