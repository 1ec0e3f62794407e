// Co-simulation wrapper of the sequencer for ngspice's d_cosim with Icarus: one input vector and one
// output vector, most significant bit first in the deck's node lists.
//   IN  = {S[6:1], BIAS_OK, PD, CLK}
//   OUT = {D[5:0], VALID, EN, CLKG}
//
// Time unit and precision 1 ns: the Icarus shim of d_cosim takes the simulation's precision as its tick and
// reports an error when ngspice, rejecting an analog step after a digital event, backs up by more than one
// tick (it cannot step back). With a 1 ps precision a 0.9 ns back-step voided a sine run at tt (Laufold
// design failures); at 1 ns such back-steps are within a tick, and the sequencer's outputs move on a 1 ns grid.

`timescale 1ns / 1ns

module laufold_seq_cosim (
    input  logic [8:0] IN,
    output logic [8:0] OUT
);
  logic [5:0] d;
  logic valid, en, clkg;
  laufold_seq u_seq (
      .CLK    (IN[0]),
      .PD     (IN[1]),
      .BIAS_OK(IN[2]),
      .S      (IN[8:3]),
      .CLKG   (clkg),
      .EN     (en),
      .D      (d),
      .VALID  (valid)
  );
  assign OUT = {d, valid, en, clkg};
endmodule
