Laufold power: supply power while converting, the macro with the sequencer's gate netlist
* PD released at 1 us; the converter wakes and converts a full-scale 9.8 kHz sine (every code band is
* crossed several times a period); the power is VDD times the mean VDD current over 10 clock periods after
* VALID rose (40.5 us to 80.5 us), from a transient that starts with every node at 0 V.
* The reference sources' power (charge drawn by the capacitors) is printed apart: they are bench inputs.
* Prints: p_active_uw (row active_power at tt), p_ref_uw, idd_ua, valid_at_end.

.param t_up=0.2u
.include inc/references.inc
.include inc/macro.inc

VPD  PD 0 PWL(0 0 0.2u {vdd} 1u {vdd} 1.01u 0)
VINP INPS 0 SIN(0.9 0.245 9.765625k)
VINN INNS 0 SIN(0.9 -0.245 9.765625k)
XDUT INP INN VREFP VREFN VCM CLK PD D5 D4 D3 D2 D1 D0 VALID VDD VSS laufold

* trtol 1: at ngspice's default of 7 (no XSPICE device here) the steps across a CLK edge let the gate-level
* flip-flops change state with no clock edge (Laufold design failures, item 13)
.option klu trtol=1
.control
set num_threads=1
save vdd i(vdd) i(vrp) i(vrn) i(vcm) valid
tran 0.1u 80.5u uic
meas tran idd_avg avg i(vdd) from=40.5u to=80.5u
meas tran irp avg i(vrp) from=40.5u to=80.5u
meas tran irn avg i(vrn) from=40.5u to=80.5u
meas tran icm avg i(vcm) from=40.5u to=80.5u
meas tran valid_end find v(valid) at=80u
meas tran vdd_v avg v(vdd) from=40.5u to=80.5u
let p_active_uw = -idd_avg * vdd_v * 1e6
let p_ref_uw = abs(irp * 1.15 + irn * 0.65 + icm * 0.9) * 1e6
let idd_ua = -idd_avg * 1e6
echo "p_active_uw = $&p_active_uw"
echo "p_ref_uw = $&p_ref_uw"
echo "idd_ua = $&idd_ua"
echo "valid_at_end_v = $&valid_end"
.endc
.end
