// The sequencer's clock gate as the kit's clock-gating cell, for the OpenROAD flow alone (flow/config.mk
// reads it over the RTL's laufold_icg through flow/laufold_icg_cell.tcl; the RTL and its co-simulation are
// unchanged). sky130_fd_sc_hd__dlclkp_1 is the RTL's gate: a latch transparent while CLK is low, then an
// AND with CLK. Size 1: the clock tree builder buffers GCLK to its 19 registers and the CLKG port.
module laufold_icg (
    input  CLK,
    input  E,
    output GCLK
);
  sky130_fd_sc_hd__dlclkp_1 u_dlclkp (.CLK(CLK), .GATE(E), .GCLK(GCLK));
endmodule
