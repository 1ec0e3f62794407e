Laufold pd: supply current powered down, the macro with the sequencer's gate netlist, CLK running
* PD rises with the supply and stays high; every node starts at 0 V (uic, not an operating point, where a latch
* could sit metastable); the current is the mean of the VDD source's current over the last 40 us of an
* 80 us transient, after the start-up has settled, with CLK toggling (design review DR7).
* Prints: idd_na (rows pd_current at ff_hot, pd_current_typical_stretch at tt).

.param t_up=0.2u
.include inc/references.inc
.include inc/macro.inc

VPD  PD 0 PWL(0 0 0.2u {vdd})
VINP INPS 0 0.9
VINN INNS 0 0.9
XDUT INP INN VREFP VREFN VCM CLK PD D5 D4 D3 D2 D1 D0 VALID VDD VSS laufold

* trtol 1: at ngspice's default of 7 (no XSPICE device here) the steps across a CLK edge let the gate-level
* flip-flops change state with no clock edge (Laufold design failures, item 13)
.option klu trtol=1
.control
set num_threads=1
save i(vdd) valid
tran 0.1u 80u uic
meas tran idd_avg avg i(vdd) from=40u to=80u
meas tran valid_max max v(valid) from=40u to=80u
let idd_na = -idd_avg * 1e9
echo "idd_na = $&idd_na"
echo "valid_max_v = $&valid_max"
.endc
.end
