// Laufold conversion and wake-up sequencer.
//
// One clock, CLK from the bench (250 kHz), used on both edges. PD or not BIAS_OK is the asynchronous
// reset (design review DR3: a supply ramp with PD low keeps VALID low). The release is captured by one
// flip-flop on each CLK edge, so whichever edge comes first sees it (DR1). In reset only those two capture
// flip-flops see CLK; everything else runs on CLKG, the output of the clock gate, which stays low (DR7).
// EN opens the clock gate and wakes the clock generator, which holds PRESET while EN is low (DR2).
//
// Stage k decides s_k at the end of its sample phase and holds it a full period. With sample n taken in
// phase 1 of period n (CLK high, decided at CLK falling, time (n+0.5)T):
//   s1 decided (n+0.5)T read CLKG rising  (n+1)T, delayed to (n+3)T      r1a r1b r1c
//   s2 decided (n+1)T   read CLKG falling (n+1.5)T, delayed to (n+2.5)T  r2a r2b
//   s3 decided (n+1.5)T read CLKG rising  (n+2)T, delayed to (n+3)T      r3a r3b
//   s4 decided (n+2)T   read CLKG falling (n+2.5)T                       r4
//   s5 decided (n+2.5)T read CLKG rising  (n+3)T                         r5
//   s6 decided (n+3)T   read by the output register at CLKG falling (n+3.5)T
// so D and VALID change on CLK falling, 3 T after the sampling instant. Each bit is read half a period
// after its decision, mid-way through its validity.
//
// Gray code of the folding stages: G1 = s1, Gk = !s_k (k = 2..6); binary B1 = G1, Bk = B(k-1) ^ Gk;
// D[5] = B1 ... D[0] = B6. VALID rises with the code of the first stage-1 sample taken after the release.
// 21 flip-flops and one latch (the clock gate).

`timescale 1ns / 1ns

module laufold_seq (
    input  logic       CLK,      // bench clock, 250 kHz
    input  logic       PD,       // 1 = powered down (asynchronous)
    input  logic       BIAS_OK,  // 1 = bias current present (from bias_cgm)
    input  logic [6:1] S,        // comparator decisions s1..s6 (Q of each comparator)
    output logic       CLKG,     // gated clock to the non-overlapping clock generator
    output logic       EN,       // wakes the clock generator; it holds PRESET while EN = 0
    output logic [5:0] D,        // binary code, changes on CLK falling
    output logic       VALID     // 1 = D holds a counted sample's code
);

  // Asynchronous reset, active low: powered down, or no bias current yet.
  logic rst_n;
  assign rst_n = ~PD & BIAS_OK;

  // Release capture, one flip-flop on each edge: the first edge after the release sets EN.
  logic cap_rise, cap_fall;
  always_ff @(posedge CLK or negedge rst_n)
    if (!rst_n) cap_rise <= 1'b0;
    else        cap_rise <= 1'b1;
  always_ff @(negedge CLK or negedge rst_n)
    if (!rst_n) cap_fall <= 1'b0;
    else        cap_fall <= 1'b1;
  assign EN = cap_rise | cap_fall;

  // Clock gate: a latch open while CLK is low, then an AND, so CLKG never carries a cut pulse.
  laufold_icg u_icg (
      .CLK (CLK),
      .E   (EN),
      .GCLK(CLKG)
  );

  // Count of CLKG rising edges since the release, saturating at 4: a sample started at the first
  // rising edge reaches the output register 3.5 periods later, when the count has reached 4.
  logic [2:0] count;
  always_ff @(posedge CLKG or negedge rst_n)
    if (!rst_n)           count <= 3'd0;
    else if (!count[2])   count <= count + 3'd1;

  // Alignment of the bits of one sample.
  logic r1a, r1b, r1c, r3a, r3b, r5;
  always_ff @(posedge CLKG or negedge rst_n)
    if (!rst_n) {r1a, r1b, r1c, r3a, r3b, r5} <= 6'b0;
    else begin
      r1a <= S[1];
      r1b <= r1a;
      r1c <= r1b;
      r3a <= S[3];
      r3b <= r3a;
      r5  <= S[5];
    end

  logic r2a, r2b, r4;
  always_ff @(negedge CLKG or negedge rst_n)
    if (!rst_n) {r2a, r2b, r4} <= 3'b0;
    else begin
      r2a <= S[2];
      r2b <= r2a;
      r4  <= S[4];
    end

  // Gray to binary.
  logic [6:1] g, b;
  assign g = {~S[6], ~r5, ~r4, ~r3b, ~r2b, r1c};  // g[6:1]
  assign b[1] = g[1];
  assign b[2] = b[1] ^ g[2];
  assign b[3] = b[2] ^ g[3];
  assign b[4] = b[3] ^ g[4];
  assign b[5] = b[4] ^ g[5];
  assign b[6] = b[5] ^ g[6];

  // Output register on CLK falling.
  always_ff @(negedge CLKG or negedge rst_n)
    if (!rst_n) begin
      D     <= 6'd0;
      VALID <= 1'b0;
    end else begin
      D     <= {b[1], b[2], b[3], b[4], b[5], b[6]};
      VALID <= count[2];
    end

endmodule

// Integrated clock gate: latch transparent while CLK is low, AND with CLK. Synthesis maps it to a
// low-transparent latch and an AND gate of the standard-cell library.
module laufold_icg (
    input  logic CLK,
    input  logic E,
    output logic GCLK
);
  logic e_lat;
  always_latch
    if (!CLK) e_lat = E;
  assign GCLK = CLK & e_lat;
endmodule
