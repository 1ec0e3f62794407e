* The sequencer co-simulated by Icarus through ngspice's d_cosim (bench only: in the power and
* power-down benches it runs as its gate netlist on the kit's cell transistors instead).
* The core's nodes: CLK PD BIAS_OK Q1..Q6 in, CLKG EN D5..D0 VALID out.
* IN = {S[6:1], BIAS_OK, PD, CLK}, OUT = {D[5:0], VALID, EN, CLKG}, most significant bit first.
* The bridges meet the core through kit cells, as the sequencer's own cells would (design review RV5): each Q
* drives the input of an hd buf_1 (a cell input's load), and CLKG and EN reach the core from an hd buf_4 and
* buf_2 (the Yosys gate netlist drove CLKG from an and2_4; the flow's final netlist, which the power and
* power-down benches run, drives CLKG and EN from buf_2 port buffers); these cells run on the bench's supply VDDB.
XQ1 Q1 0 0 VDDB VDDB Q1L sky130_fd_sc_hd__buf_1
XQ2 Q2 0 0 VDDB VDDB Q2L sky130_fd_sc_hd__buf_1
XQ3 Q3 0 0 VDDB VDDB Q3L sky130_fd_sc_hd__buf_1
XQ4 Q4 0 0 VDDB VDDB Q4L sky130_fd_sc_hd__buf_1
XQ5 Q5 0 0 VDDB VDDB Q5L sky130_fd_sc_hd__buf_1
XQ6 Q6 0 0 VDDB VDDB Q6L sky130_fd_sc_hd__buf_1
* One threshold, at half the supply, and no band between: a bridge gives X for an input between in_low and
* in_high, and Icarus takes 1 -> X -> 0 as two negative edges (0 -> X -> 1 as two positive ones). With the
* band at 0.4 to 0.6 VDD, whenever one of ngspice's time points fell inside CLK's edge the sequencer clocked
* twice, so its capture registers moved two samples in one and the code mixed bits of two samples (design
* failures, item 22).
ASEQIN [Q6L Q5L Q4L Q3L Q2L Q1L BIAS_OK PD CLK] [dq6 dq5 dq4 dq3 dq2 dq1 dbiasok dpd dclk] seq_in
.model seq_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
ASEQ [dq6 dq5 dq4 dq3 dq2 dq1 dbiasok dpd dclk] [dd5 dd4 dd3 dd2 dd1 dd0 dvalid den dclkg] seq_cosim
.model seq_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/laufold_seq_cosim.vvp"]
ASEQOUT [dd5 dd4 dd3 dd2 dd1 dd0 dvalid den dclkg] [D5 D4 D3 D2 D1 D0 VALID ENS CLKGS] seq_out
.model seq_out dac_bridge out_low=0 out_high={vdd} t_rise=0.5n t_fall=0.5n
XEN   ENS   0 0 VDDB VDDB EN   sky130_fd_sc_hd__buf_2
XCLKG CLKGS 0 0 VDDB VDDB CLKG sky130_fd_sc_hd__buf_4
