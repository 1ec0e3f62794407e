# ORFS SYNTH_CANONICALIZE_TCL (Yosys, after the RTL's hierarchy is read): replace the RTL's laufold_icg
# (a latch and an AND) with flow/laufold_icg_cell.v, the kit's clock-gating cell.
read_verilog -overwrite $::env(LAUFOLD_FLOW)/laufold_icg_cell.v
hierarchy -check -top $::env(DESIGN_NAME)
