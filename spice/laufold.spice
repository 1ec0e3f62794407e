* laufold: the macro: analog core and the conversion and wake-up sequencer.
*
* The sequencer here is its gate netlist on the kit's cell transistors (build/gates/laufold_seq.spice, the
* OpenROAD flow's final netlist of rtl/laufold_seq.sv written as SPICE: `make gates`), so that its leakage and
* clock power are counted. In the ramp and wake benches the sequencer is co-simulated in Icarus instead.
* The gate netlist's ports, in the order that `make gates` writes them:
*   CLK D.5..D.0 EN S.5..S.0 (= S[6:1]) PD BIAS_OK CLKG VALID VDD VSS
*
* Ports: INP INN            differential input, +-0.5 V around VCM
*        VREFP VREFN VCM    bench references
*        CLK                250 kHz sample clock
*        PD                 1 = powered down
*        D5..D0 VALID       binary code and valid flag, change on CLK falling
.subckt laufold INP INN VREFP VREFN VCM CLK PD D5 D4 D3 D2 D1 D0 VALID VDD VSS
XCORE INP INN VREFP VREFN VCM CLKG EN PD Q1 Q2 Q3 Q4 Q5 Q6 BIAS_OK VDD VSS laufold_core
XSEQ CLK D5 D4 D3 D2 D1 D0 EN Q6 Q5 Q4 Q3 Q2 Q1 PD BIAS_OK CLKG VALID VDD VSS laufold_seq
.ends laufold
