# The flow's final netlist (OpenROAD write_verilog -include_pwr_gnd: every cell, the clock tree, hold
# buffers, taps and fillers, with its supply pins) as a SPICE gate netlist on the kit's cells (Yosys
# write_spice), for the power and power-down benches. The cells are read as black boxes with the port order
# of the kit's SPICE (scripts/stdcells.py stubs), so that each instance's pins land in that order.
# Run: yosys -c flow/final_spice.tcl   (STUBS, IN and OUT from the environment)
yosys -import

read_verilog -lib $::env(STUBS)
read_verilog $::env(IN)
hierarchy -check -top laufold_seq
# write every module as a .SUBCKT: clear the top mark, which write_spice would write flat
setattr -mod -unset top laufold_seq
write_spice -big_endian $::env(OUT)
