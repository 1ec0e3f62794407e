Laufold ramp: 256-sample full-scale ramp on the transistor converter, sequencer co-simulated
* The whole converter (laufold_core on transistors, the sequencer in Icarus through d_cosim) converts a
* differential ramp from -0.52 V to +0.52 V (a little past both ends) over 256 clock periods, starting at
* 29.5 us, after the wake-up from PD (released at 1 us). The post (scripts/measure.py) reads D and VALID on
* each CLK rising edge and counts the 256 codes whose sampling instants lie in the ramp.
* Prints: missing_codes, nonmonotonic (rows ramp_missing_codes, ramp_nonmonotonic) and the codes.

.param t_up=0.2u
.include inc/references.inc
.include inc/core.inc
.include inc/cosim.inc

* PD released at 1 us: the converter wakes as it does in use
VPD  PD 0 PWL(0 0 0.2u {vdd} 1u {vdd} 1.01u 0)
* the ramp, x = V(INP) - V(INN): -0.52 V until 29.5 us, +0.52 V at 29.5 us + 256 x 4 us
VINP INPS 0 PWL(0 0.64 29.5u 0.64 1053.5u 1.16)
VINN INNS 0 PWL(0 1.16 29.5u 1.16 1053.5u 0.64)

XDUT INP INN VREFP VREFN VCM CLKG EN PD Q1 Q2 Q3 Q4 Q5 Q6 BIAS_OK VDD VSS laufold_core

* integration: Gear at ngspice's default chgtol, trtol 1 as the XSPICE devices set it (inc/integration.inc)
.include inc/integration.inc
.control
set num_threads=1
save clk pd valid d5 d4 d3 d2 d1 d0
tran 0.25u 1066u uic
linearize clk pd valid d5 d4 d3 d2 d1 d0
set wr_vecnames
set wr_singlescale
wrdata ramp.txt clk pd valid d5 d4 d3 d2 d1 d0
.endc
.end
