* fold_s1_hold: replica sample-and-hold of stage 1's sampler, the comparator's input network.
*
* Each sampling capacitor C = 100 fF of stage 1 is charged through its own tgate_in1 (R_in1) and, from its top
* plate, through the top-plate switch tgate_s (R_s) that it shares with its partner, so its charge lags the
* input by about (R_in1 + 2 R_s) C: 5 ns at tt, 16 ns at ss_cold with a 2 kOhm source (the cmp bench,
* sampler_lag_ns). R_s dominates and grows faster than R_in1 toward ss_cold (R_s/R_in1 about 1.6 at tt, 2.4 at
* ss_cold), so a tgate_in1 alone into a capacitor cannot track it at every corner. The replica halves the
* resistance and doubles the capacitance with the same devices: two tgate_in1 in parallel, always closed
* (R_in1/2), then one tgate_s (R_s) switched by PHSE like the top-plate switch, so it also opens at the same
* instant, at the same level (VCM at a zero crossing) and with the same device. It holds 2 C = 206 fF: the
* comparator's input pair (130 to 155 fF at a zero crossing over the corners, from the replica's lag) and a
* 5.5 x 5.5 um MIM (65 fF). On a 0.39 V/us input after a full-scale decision of the other sign, the decision
* then agrees with the sampled charge within 0.35 mV at tt and 1.0 mV at ss_cold beyond the comparator's
* offset, worst of 30 mismatch samples (the cmp bench, slew_err_mv). The hold capacitors go to VCM, as the
* sampling capacitors' top plates do while they track.
* Ports: INP INN     the stage's input
*        HP HN       the held copy, into the comparator
*        PHSE PHSEB  early sample phase: tracks while high, holds from its fall
.subckt fold_s1_hold INP INN HP HN VCM PHSE PHSEB VDD VSS
* R_in1/2: two tgate_in1 in parallel, always closed
XRAP INP RP VDD VSS VDD VSS tgate_in1
XRBP INP RP VDD VSS VDD VSS tgate_in1
XRAN INN RN VDD VSS VDD VSS tgate_in1
XRBN INN RN VDD VSS VDD VSS tgate_in1
* R_s and the hold switch: tgate_s on PHSE, as the top-plate switch
XRHP RP HP PHSE PHSEB VDD VSS tgate_s
XRHN RN HN PHSE PHSEB VDD VSS tgate_s
* hold capacitance: this MIM (65 fF) and the comparator's input make 2 C
XCHP HP VCM sky130_fd_pr__cap_mim_m3_1 W=5.5 L=5.5 MF=1 m=1
XCHN HN VCM sky130_fd_pr__cap_mim_m3_1 W=5.5 L=5.5 MF=1 m=1
.ends fold_s1_hold
