Laufold poweron: a supply ramp with PD held low keeps VALID low until the first counted code
* Design review DR3 on transistors: the whole converter (laufold_core on transistors, the sequencer
* co-simulated), every node at 0 V, PD low throughout, and the supply with the references rising over 20 us
* instead of the other benches' 0.2 us. BIAS_OK, from the bias's replica, holds the sequencer in reset until the
* bias current is up; VALID may rise only with the code of the first sample counted after that, at least
* 3.5 clock periods after BIAS_OK rose. DC input +0.2 V (code 44).
* Prints: t_bias_ok_us and t_valid_us (BIAS_OK's and VALID's first rise past 60 % of VDD, the bridges' threshold),
* valid_early (1 if VALID rose sooner than 3.5 periods after BIAS_OK, else 0).

.param t_up=20u
.include inc/references.inc
.include inc/core.inc
.include inc/cosim.inc

VPD  PD 0 0
VINP INPS 0 1.0
VINN INNS 0 0.8
XDUT INP INN VREFP VREFN VCM CLKG EN PD Q1 Q2 Q3 Q4 Q5 Q6 BIAS_OK VDD VSS laufold_core

* integration: Gear at ngspice's default chgtol, trtol 1 as the XSPICE devices set it (inc/integration.inc)
.include inc/integration.inc
.control
set num_threads=1
save clk valid bias_ok vdd d5 d4 d3 d2 d1 d0
tran 0.25u 60u uic
* the co-simulation bridge's logic-high threshold, 60 % of the final supply
let vth = 0.6*v(vdd)[length(v(vdd))-1]
meas tran t_ok when v(bias_ok)=$&vth rise=1
meas tran t_val when v(valid)=$&vth rise=1
let t_bias_ok_us = t_ok*1e6
let t_valid_us = t_val*1e6
let valid_early = (t_val - t_ok) lt 14u
echo "t_bias_ok_us = $&t_bias_ok_us"
echo "t_valid_us = $&t_valid_us"
echo "valid_early = $&valid_early"
.endc
.end
