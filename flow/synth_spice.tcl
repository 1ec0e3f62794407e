# Synthesis of the sequencer to sky130_fd_sc_hd cells and its gate netlist as SPICE (Yosys write_spice),
# for the power and power-down benches, where the sequencer runs on the kit's cell transistors.
# Run: yosys -c flow/synth_spice.tcl   (from the project's root; LIB, STUBS, OUT and OUTV from the environment)
yosys -import

set lib   $::env(LIB)
set stubs $::env(STUBS)
set out   $::env(OUT)

read_slang rtl/laufold_seq.sv --top laufold_seq
synth -top laufold_seq -flatten
dfflibmap -liberty $lib -dont_use *lpflow*
abc -liberty $lib -dont_use *lpflow*
opt_clean -purge
# The gated clock drives 19 flip-flops and the clock generator: a strong driver, and2_4, in place of the and2_0
# that abc picks. (The missed counts once blamed on and2_0 came from the simulator's steps; Laufold design
# failures, items 9 and 13.)
chtype -set sky130_fd_sc_hd__and2_4 w:CLKG %x:+\[X\] t:sky130_fd_sc_hd__and2_* %i
stat -liberty $lib
# The same gate netlist as Verilog, for the sequencer's own Icarus bench on the kit's cell models
# (`make logic` runs the RTL and this netlist through one bench).
write_verilog -noattr -noexpr $::env(OUTV)

# The cells' modules, with their SPICE port order; then supply pins on the top and on every cell.
read_verilog -lib $stubs
add -inout VDD 1 laufold_seq
add -inout VSS 1 laufold_seq
select -write $out.cells laufold_seq/t:sky130_fd_sc_hd__*
set f [open $out.cells]
set cells [split [string trim [read $f]] "\n"]
close $f
yosys cd laufold_seq
foreach cell $cells {
    set c [lindex [split $cell /] end]
    yosys connect -port $c VPWR VDD
    yosys connect -port $c VPB VDD
    yosys connect -port $c VGND VSS
    yosys connect -port $c VNB VSS
}
yosys cd ..
# write every module as a .SUBCKT: clear the top mark, which write_spice would write flat
setattr -mod -unset top laufold_seq
write_spice -big_endian -pos VDD -neg VSS $out
