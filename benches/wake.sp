Laufold wake: power-down release to the first code within 1 LSB, from floating nodes at a rail
* The whole converter (laufold_core on transistors, the sequencer co-simulated in Icarus through d_cosim),
* one run for each wake_case of the row wake_time (signoff sets .param wake_case: d_cosim's Icarus cannot
* start again after a reset, so one deck runs one case):
*   case  PD released after CLK rising  DC input x            floating nodes at
*   1     3.05 us (the worst phase)     +4 mV (first fold)    0 V
*   2     3.05 us                       +0.49 V               VDD
*   3     1.05 us                       +4 mV                 VDD
*   4     1.05 us                       +0.49 V               0 V
*   5     2.05 us                       +4 mV                 0 V
*   6     2.05 us                       +0.49 V               VDD
* 3.05 us after a CLK rising edge is the worst phase of the sequencer's bench (PD release swept over one
* period in 50 ns steps with the plan's 3 us bias allowance, design review DR1); 1.05 and 2.05 us are two
* others. Every run starts from every node at 0 V (uic: not an operating point, where gmin hides lost charge),
* with the stages' floating nodes (sampling capacitors' plates, OTA outputs, residues) set to 0 V or to VDD
* (DR2), PD high, then PD released. The supply ramps up in 0.2 us (references.inc), so a node set at VDD
* starts above the rising supply and its junctions pull it down towards VDD until the supply is up.
* The post (benches/wake_post.py) takes the time from PD falling to the first CLK rising edge that reads a
* valid code within 1 LSB of the settled code: t_wake_us (row wake_time).
* The record (wake.txt) also holds BIAS_OK, which the datasheet's wake-up plot draws; the post does not read it.

.param wake_case=1
.param t_rel={(wake_case <= 2) ? 7.55u : ((wake_case <= 4) ? 5.55u : 6.55u)}
.param x_dc={(wake_case == 1 || wake_case == 3 || wake_case == 5) ? 0.004 : 0.49}
.param vfloat={(wake_case == 2 || wake_case == 3 || wake_case == 6) ? 1 : 0}
.param t_up=0.2u
.include inc/references.inc
.include inc/core.inc
.include inc/cosim.inc

VPD  PD 0 PWL(0 {vdd} {t_rel} {vdd} {t_rel+10n} 0)
VINP INPS 0 {0.9 + x_dc/2}
VINN INNS 0 {0.9 - x_dc/2}
XDUT INP INN VREFP VREFN VCM CLKG EN PD Q1 Q2 Q3 Q4 Q5 Q6 BIAS_OK VDD VSS laufold_core

* floating nodes of the stages at a rail
.ic v(xdut.r1p)={vfloat*vdd} v(xdut.r1n)={vfloat*vdd} v(xdut.r2p)={vfloat*vdd} v(xdut.r2n)={vfloat*vdd}
.ic v(xdut.r3p)={vfloat*vdd} v(xdut.r3n)={vfloat*vdd} v(xdut.r4p)={vfloat*vdd} v(xdut.r4n)={vfloat*vdd}
.ic v(xdut.r5p)={vfloat*vdd} v(xdut.r5n)={vfloat*vdd}
.ic v(xdut.xs1.bsp)={vfloat*vdd} v(xdut.xs1.bfp)={vfloat*vdd} v(xdut.xs1.bsn)={vfloat*vdd} v(xdut.xs1.bfn)={vfloat*vdd}
.ic v(xdut.xs2.bsp)={vfloat*vdd} v(xdut.xs2.bfp)={vfloat*vdd} v(xdut.xs2.bsn)={vfloat*vdd} v(xdut.xs2.bfn)={vfloat*vdd}
.ic v(xdut.xs3.bsp)={vfloat*vdd} v(xdut.xs3.bfp)={vfloat*vdd} v(xdut.xs3.bsn)={vfloat*vdd} v(xdut.xs3.bfn)={vfloat*vdd}
.ic v(xdut.xs4.bsp)={vfloat*vdd} v(xdut.xs4.bfp)={vfloat*vdd} v(xdut.xs4.bsn)={vfloat*vdd} v(xdut.xs4.bfn)={vfloat*vdd}
.ic v(xdut.xs5.bsp)={vfloat*vdd} v(xdut.xs5.bfp)={vfloat*vdd} v(xdut.xs5.bsn)={vfloat*vdd} v(xdut.xs5.bfn)={vfloat*vdd}
.ic v(xdut.xs1.tp)={vfloat*vdd} v(xdut.xs1.tn)={vfloat*vdd} v(xdut.xs2.tp)={vfloat*vdd} v(xdut.xs2.tn)={vfloat*vdd}
.ic v(xdut.xs3.tp)={vfloat*vdd} v(xdut.xs3.tn)={vfloat*vdd} v(xdut.xs4.tp)={vfloat*vdd} v(xdut.xs4.tn)={vfloat*vdd}
.ic v(xdut.xs5.tp)={vfloat*vdd} v(xdut.xs5.tn)={vfloat*vdd}
.ic v(xdut.xs1.outap)={vfloat*vdd} v(xdut.xs1.outan)={vfloat*vdd} v(xdut.xs2.outap)={vfloat*vdd}
.ic v(xdut.xs2.outan)={vfloat*vdd} v(xdut.xs3.outap)={vfloat*vdd} v(xdut.xs3.outan)={vfloat*vdd}
.ic v(xdut.xs4.outap)={vfloat*vdd} v(xdut.xs4.outan)={vfloat*vdd} v(xdut.xs5.outap)={vfloat*vdd}
.ic v(xdut.xs5.outan)={vfloat*vdd}

* integration: Gear at ngspice's default chgtol, trtol 1 as the XSPICE devices set it (inc/integration.inc)
.include inc/integration.inc
.control
set num_threads=1
save clk pd bias_ok valid d5 d4 d3 d2 d1 d0
tran 0.25u 44u uic
linearize clk pd bias_ok valid d5 d4 d3 d2 d1 d0
set wr_vecnames
set wr_singlescale
wrdata wake.txt clk pd bias_ok valid d5 d4 d3 d2 d1 d0
.endc
.end
