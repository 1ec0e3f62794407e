* fold_stage: a later Laufold folding stage (stages 2-5). Its input is the previous stage's residue, held
* while it is sampled, so the input switches are tgate_s and the comparator looks at the input directly.
*
* Ports: INP INN            stage input (previous residue, or the converter's input for stage 1)
*        OUTP OUTN          residue to the next stage
*        VCM VREFP VREFN    references
*        PHS PHSB PHSE PHSEB  the stage's sample phase and its early copy (complements with B)
*        PHA PHAB           the stage's amplify phase
*        LAT                the comparator's latch strobe from noc_clkgen (STB1 or STB2)
*        PRESET PRESETB     OTA preset while the converter is parked
*        IBOTA IBCMP        bias currents of the OTA and the comparator
*        Q QB               the stage's decision s_k = (x_k > 0), held until its next decision
.subckt fold_stage INP INN OUTP OUTN VCM VREFP VREFN PHS PHSB PHSE PHSEB PHA PHAB LAT
+ PRESET PRESETB IBOTA IBCMP Q QB VDD VSS

* input switches: the residue is held while it is sampled, so small switches serve (R_on C <= 100 ns)
XSIPS INP BSP PHS PHSB VDD VSS tgate_s
XSIPF INP BFP PHS PHSB VDD VSS tgate_s
XSINS INN BSN PHS PHSB VDD VSS tgate_s
XSINF INN BFN PHS PHSB VDD VSS tgate_s

XRES BSP BFP BSN BFN OUTP OUTN VCM VREFP VREFN PHSE PHSEB PHS PHSB PHA PHAB PRESET PRESETB IBOTA Q QB
+ TP TN OUTAP OUTAN VDD VSS fold_residue

* estimated wire loads of an undrawn stage, as kit MIM capacitors to VSS (drawing replaces them): stage 1's
* extraction, since stages 2-5 will be drawn alike (design review RV16): top plates 36 fF (4.1 x 4.1 um),
* OTA outputs 50 fF (4.85 x 4.85 um); residue wires after the crossbar 20 fF (3 x 3 um)
XCWTP TP VSS sky130_fd_pr__cap_mim_m3_1 W=4.1 L=4.1 MF=1 m=1
XCWTN TN VSS sky130_fd_pr__cap_mim_m3_1 W=4.1 L=4.1 MF=1 m=1
XCWAP OUTAP VSS sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCWAN OUTAN VSS sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCWOP OUTP VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
XCWON OUTN VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1

* comparator: s_k = (x_k > 0), written in the strobe LAT (the early lead, PHSE falling to PHS falling, while
* the stage before still holds this input in feedback), then held by its SR latch with the regenerative stage
* reset and its inputs released (design review RV10)
XCMP INP INN LAT Q QB IBCMP VDD VSS comparator
.ends fold_stage
