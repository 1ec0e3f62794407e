# Synthesis of the sequencer to sky130_fd_sc_hd cells with Yosys alone, as a Verilog gate netlist for the
# sequencer's own Icarus bench on the kit's cell models (`make logic` runs the RTL, this netlist and the
# OpenROAD flow's final netlist through one bench). The power and power-down benches simulate the flow's final
# netlist (flow/run.sh, flow/final_spice.tcl).
# Run: yosys -c flow/synth_gates.tcl   (from the project's root; LIB and OUTV from the environment)
yosys -import

set lib $::env(LIB)

read_slang rtl/laufold_seq.sv --top laufold_seq
synth -top laufold_seq -flatten
dfflibmap -liberty $lib -dont_use *lpflow*
abc -liberty $lib -dont_use *lpflow*
opt_clean -purge
stat -liberty $lib
write_verilog -noattr -noexpr $::env(OUTV)
