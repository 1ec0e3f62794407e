* The sequencer co-simulated by Icarus through ngspice's d_cosim (bench only: in the power and
* power-down benches it runs as its gate netlist on the kit's cell transistors instead).
* The core's nodes: CLK PD BIAS_OK Q1..Q6 in, CLKG EN D5..D0 VALID out.
* IN = {S[6:1], BIAS_OK, PD, CLK}, OUT = {D[5:0], VALID, EN, CLKG}, most significant bit first.
ASEQIN [Q6 Q5 Q4 Q3 Q2 Q1 BIAS_OK PD CLK] [dq6 dq5 dq4 dq3 dq2 dq1 dbiasok dpd dclk] seq_in
.model seq_in adc_bridge in_low={0.4*vdd} in_high={0.6*vdd}
ASEQ [dq6 dq5 dq4 dq3 dq2 dq1 dbiasok dpd dclk] [dd5 dd4 dd3 dd2 dd1 dd0 dvalid den dclkg] seq_cosim
.model seq_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/laufold_seq_cosim.vvp"]
ASEQOUT [dd5 dd4 dd3 dd2 dd1 dd0 dvalid den dclkg] [D5 D4 D3 D2 D1 D0 VALID EN CLKG] seq_out
.model seq_out dac_bridge out_low=0 out_high={vdd} t_rise=0.5n t_fall=0.5n
