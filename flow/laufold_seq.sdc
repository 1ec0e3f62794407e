# Timing constraints of the sequencer (rtl/laufold_seq.sv) for its OpenROAD flow (flow/config.mk) and for
# the flow bench's timing (flow/sta.tcl). Times in ns, loads in pF, as in the sky130_fd_sc_hd Liberty.

current_design laufold_seq

# CLK: 250 kHz from the bench, 50 % duty. Both edges are used: the release capture and the even-stage
# registers and the output register run on the falling edge, the rest on the rising edge.
create_clock -name CLK -period 4000 -waveform {0 2000} [get_ports CLK]
set_clock_uncertainty 0.2 -setup [get_clocks CLK]
set_clock_uncertainty 0.05 -hold [get_clocks CLK]

# 5 % derates, early and late, on cells and nets (the sign-off's figure).
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads: the comparators' bit drivers and the bias block are taken as an hd inv_2, the outside
# of every output as 10 fF.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {CLK PD BIAS_OK S[*]}]
set_load 0.010 [all_outputs]

# S[6:1]: each comparator decision changes just after one CLK edge (its stage's decision, up to about 100 ns
# after the edge through the clock generator's phases) and is read by the registers on the other edge, half a
# period after it changes. S[1], S[3] and S[5] change after CLK falls and are read when CLKG rises; S[2],
# S[4] and S[6] change after CLK rises and are read when CLKG falls. The bound of 500 ns covers the
# decision time with a wide margin; the earliest change is taken at the edge itself.
set_input_delay -clock CLK -clock_fall -max 500 [get_ports {S[1] S[3] S[5]}]
set_input_delay -clock CLK -clock_fall -min 0   [get_ports {S[1] S[3] S[5]}]
set_input_delay -clock CLK -max 500 [get_ports {S[2] S[4] S[6]}]
set_input_delay -clock CLK -min 0   [get_ports {S[2] S[4] S[6]}]

# PD and BIAS_OK are asynchronous to CLK: together they are the registers' asynchronous reset. Their release
# is captured by one register on each CLK edge (design review DR1), so no clock relation holds; they keep a
# bound on their delay to the reset pins, and no hold check.
set_max_delay 100 -ignore_clock_latency -from [get_ports {PD BIAS_OK}]
# asynchronous inputs: no hold relation to CLK (the bound above stays)
set_false_path -hold -from [get_ports {PD BIAS_OK}]

# D[5:0] and VALID change after CLK falls and are read outside on a later CLK rising edge; EN wakes the clock
# generator. Each must settle within a quarter period before the rising edge.
set_output_delay -clock CLK -max 1000 [get_ports {D[*] VALID EN}]
set_output_delay -clock CLK -min 0    [get_ports {D[*] VALID EN}]

# CLKG is the gated clock itself, which leaves for the clock generator: it is the clock of the registers,
# not data, and has no output check.
