* fold_residue: the part of a Laufold folding stage after its input switches, shared by stage 1 and stages 2-5.
* It has no estimated wire loads: stage 1 is drawn (its extracted netlist has the real ones), and fold_stage
* puts the estimates of the undrawn stages 2-5 on the nodes that it brings out (TP TN OUTAP OUTAN).
*
* Flip-around residue amplifier, fully differential, Cs = Cf = 100 fF (cap_mim_m3_1, 7 x 7 um) per side.
*   sample phase (PHS, PHSE): the bottom plates BSP/BFP (BSN/BFN) follow the stage input through the input
*     switches of the calling stage; the top plates TP/TN sit at VCM and are released first, by the early
*     phase PHSE (bottom-plate sampling); the OTA outputs are shorted.
*   amplify phase (PHA): Cf joins the OTA output (the feedback), Cs goes to (VREFP, VREFN) when s = Q = 1 and
*     to (VREFN, VREFP) when s = 0, so the OTA gives 2x - Vref (s = 1) or 2x + Vref (s = 0). The 2 x 2 crossbar
*     after the OTA passes it straight when s = 1 and crossed when s = 0: OUT = 2|x| - Vref. The crossing is
*     outside the feedback loop.
* The MIM's top plate (c0, capm) faces the OTA input, where its smaller parasitic costs less feedback factor;
* the bottom plate (c1, met3) is the switched node.
*
* Ports: BSP BFP BSN BFN   bottom plates of Cs and Cf, P and N side (driven by the input switches)
*        OUTP OUTN         residue to the next stage (after the crossbar)
*        VCM VREFP VREFN   bench references
*        PHSE PHSEB        early sample phase (top-plate reset) and complement
*        PHS PHSB          sample phase and complement
*        PHA PHAB          amplify phase and complement
*        PRESET PRESETB    power-down preset of the OTA (outputs and CMFB to their operating point)
*        IBOTA             bias current into the OTA
*        Q QB              the stage's decision from its comparator
*        TP TN             top plates, the OTA's inputs (brought out for the undrawn stages' wire loads)
*        OUTAP OUTAN       the OTA's outputs, before the crossbar (likewise)
.subckt fold_residue BSP BFP BSN BFN OUTP OUTN VCM VREFP VREFN PHSE PHSEB PHS PHSB PHA PHAB
+ PRESET PRESETB IBOTA Q QB TP TN OUTAP OUTAN VDD VSS

* sampling capacitors: 100 fF each, large enough for kT/C (0.2 mV rms) and 0.07 % MIM matching at 7 x 7 um
XCSP TP BSP sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCFP TP BFP sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCSN TN BSN sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCFN TN BFN sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1

* top-plate reset to VCM, opened first by the early phase: its charge injection is common mode
XSTP TP VCM PHSE PHSEB VDD VSS tgate_s
XSTN TN VCM PHSE PHSEB VDD VSS tgate_s

* OTA: the top plate of the P side drives the inverting input, so Cf from OUTA_P closes a negative loop
XOTA TN TP OUTAP OUTAN VCM IBOTA PHS PHSB PHA PHAB PRESET PRESETB VDD VSS ota_fc

* OTA outputs shorted in the sample phase: each amplify phase starts from a zero differential output
XSSH OUTAP OUTAN PHS PHSB VDD VSS tgate_s

* feedback: Cf bottom plate to the OTA output in the amplify phase (inside the loop: tgate_loop, DR6)
XSFP BFP OUTAP PHA PHAB VDD VSS tgate_loop
XSFN BFN OUTAN PHA PHAB VDD VSS tgate_loop

* reference switches (inside the loop: tgate_loop). SP = PHA & s, SN = PHA & !s, never both at once.
XSRPP BSP VREFP SP SPB VDD VSS tgate_loop
XSRPN BSP VREFN SN SNB VDD VSS tgate_loop
XSRNN BSN VREFN SP SPB VDD VSS tgate_loop
XSRNP BSN VREFP SN SNB VDD VSS tgate_loop
XBD Q QB PHA PHAB SP SPB SN SNB XS XSB XC XCB VDD VSS bit_driver

* crossbar after the OTA, outside the loop: straight when s = 1, crossed when s = 0
XXPP OUTAP OUTP XS XSB VDD VSS tgate_s
XXNN OUTAN OUTN XS XSB VDD VSS tgate_s
XXPN OUTAP OUTN XC XCB VDD VSS tgate_s
XXNP OUTAN OUTP XC XCB VDD VSS tgate_s

.ends fold_residue
