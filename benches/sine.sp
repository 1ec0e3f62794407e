Laufold sine: a coherent near-Nyquist sine on the transistor converter, sequencer co-simulated
* The whole converter (laufold_core on transistors, the sequencer in Icarus through d_cosim) converts a
* differential sine of 31 periods in 64 samples (121.09 kHz at 250 kS/s, just under fs/2) at -0.5 dBFS
* (0.472 V peak, x = V(INP) - V(INN)), through the bench's source impedance (references.inc). PD is released
* at 1 us. The 64 counted samples are taken at the CLK falling edges from 30.5 us to 282.5 us, after the
* wake-up; the sine's phase puts the sample nearest each zero crossing 0.3 of a sample step away from it
* (about 14 mV), so that stage 1 decides signs close to zero on an input slewing at 0.37 V/us (design
* review RV1).
* The post (scripts/measure.py sine) reads D and VALID on each CLK rising edge and prints sndr_db (row
* sine_sndr) from the record's DFT.

.param fin={31/64*250k} amp=0.47197 t0=30.5u
* Phase (degrees) at t = 0. The samples' phases, taken modulo 180 degrees, are spaced 180/32 degrees apart;
* at t0 the phase is 0.3 of that spacing, so no sample lies nearer than 0.3 spacing to a zero crossing.
.param ph={0.3*180/32 - 360*fin*t0}

.param t_up=0.2u
.include inc/references.inc
.include inc/core.inc
.include inc/cosim.inc

VPD  PD 0 PWL(0 0 0.2u {vdd} 1u {vdd} 1.01u 0)
VINP INPS 0 SIN(0.9 {amp/2} {fin} 0 0 {ph})
VINN INNS 0 SIN(0.9 {-amp/2} {fin} 0 0 {ph})

XDUT INP INN VREFP VREFN VCM CLKG EN PD Q1 Q2 Q3 Q4 Q5 Q6 BIAS_OK VDD VSS laufold_core

* integration: Gear at ngspice's default chgtol, trtol 1 as the XSPICE devices set it (inc/integration.inc)
.include inc/integration.inc
.control
set num_threads=1
save clk pd valid d5 d4 d3 d2 d1 d0
tran 0.25u 298u uic
linearize clk pd valid d5 d4 d3 d2 d1 d0
set wr_vecnames
set wr_singlescale
wrdata sine.txt clk pd valid d5 d4 d3 d2 d1 d0
.endc
.end
