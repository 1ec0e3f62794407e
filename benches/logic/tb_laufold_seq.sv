// Icarus bench of the sequencer (rtl/laufold_seq.sv). Prints each failed check, then `failures = N`.
//
// The analog side is the core's real-number model (model/laufold_model.sv) on the parameter file that the
// run names (+params=FILE; `make logic` gives model/ideal.params, the ideal converter): odd stages decide
// at CLKG falling and even stages and the sixth comparator at CLKG rising, tdec late (100 ns there, the
// plan's decision time at ss_cold), each folding its input to 2|x| - Vref for the next stage; BIAS_OK rises
// tbias after PD falls (3 us there, the plan's bias allowance). The bench keeps its own record of the input
// at each stage-1 sampling instant and checks the codes against an ideal quantiser of it.
//
// Checks:
//  1. codes: all 64 mid-code inputs, one a sample; each code with VALID high equals the ideal code of the
//     sample taken 3 T earlier.
//  2. wake (design review DR1): PD released at 80 phases over one CLK period in 50 ns steps; VALID rises
//     within 24 us of PD falling, and its first code is that of a sample taken after the release.
//  3. power-on (DR3): the state forced to its terminal count (VALID high) at power-up, PD low throughout,
//     BIAS_OK low for 6 us: VALID stays low until the first counted sample's code.
//  4. power-down: VALID and D fall at once when PD rises, and the clock gate stops (CLKG stays low).

`timescale 1ns / 1ns

module tb_laufold_seq;
  localparam real T_NS      = 4000.0;  // 250 kHz
  localparam real VREF      = 0.5;     // V, half the differential full scale
  localparam real LSB       = 1.0 / 64.0;
  localparam real T_WAKE_NS = 24000.0; // the specification's wake-up limit

  logic CLK = 1'b0, PD = 1'b1;
  wire  BIAS_OK;
  wire  [6:1] S;
  logic CLKG, EN, VALID;
  logic [5:0] D;
  real  res1, res2, res3, res4, res5;
  integer failures = 0;

  laufold_seq dut (.CLK(CLK), .PD(PD), .BIAS_OK(BIAS_OK), .S(S), .CLKG(CLKG), .EN(EN), .D(D), .VALID(VALID));
  laufold_core_model core (.CLKG(CLKG), .EN(EN), .PD(PD), .S(S), .BIAS_OK(BIAS_OK),
                           .res1(res1), .res2(res2), .res3(res3), .res4(res4), .res5(res5));

  always #(T_NS / 2.0) CLK = ~CLK;

  // ---- the input, into the model, and the bench's own record of it ----
  real x_in = LSB / 3.0;            // differential input, V (off every code edge)
  integer sample_no = 0;            // counts stage-1 sampling instants
  integer code_of [0:4095];         // ideal code of each sample
  real t_sample [0:4095];

  // a step input: the model's input line is flat from each change on
  initial core.drive(x_in, 0.0, 0.0);
  always @(x_in) core.drive(x_in, $realtime, 0.0);

  function automatic integer ideal_code(input real x);
    integer c;
    c = $rtoi($floor((x + VREF) / LSB));
    if (c < 0) c = 0;
    if (c > 63) c = 63;
    ideal_code = c;
  endfunction

  // End of phase 1 (CLKG falling): the model's stage 1 samples x_in; the bench notes the sample's ideal code.
  always @(negedge CLKG) begin
    code_of[sample_no] = ideal_code(x_in);
    t_sample[sample_no] = $realtime;
    sample_no = sample_no + 1;
  end

  // ---- output checker: read on CLK rising, as a user does, half a period after D and VALID change on
  // CLK falling; every code with VALID high is the ideal code of the sample taken 3.5 T earlier. (Reading
  // 1 ns after CLK falling, as a first version did, reads the old code of a gate netlist whose cells
  // have delay.)
  integer checked = 0;
  always @(posedge CLK) begin
    if (VALID === 1'b1) begin : check_code
      integer k, found;
      found = -1;
      for (k = 0; k < sample_no; k = k + 1)
        if ($realtime - t_sample[k] > 3.5 * T_NS - 10.0 && $realtime - t_sample[k] < 3.5 * T_NS + 10.0)
          found = k;
      if (found < 0) begin
        failures = failures + 1;
        $display("FAIL at %t: VALID high with no sample taken 3.5 T earlier", $realtime);
      end else if (D !== code_of[found][5:0]) begin
        failures = failures + 1;
        $display("FAIL at %t: D = %0d, expected %0d (sample %0d)", $realtime, D, code_of[found], found);
      end
      checked = checked + 1;
    end
  end

  // The first VALID after a release must carry a sample taken after the release.
  real t_release = 0.0, t_valid = 0.0, worst_wake = 0.0, worst_phase = 0.0;

  task automatic power_down_for(input real t_ns);
    PD = 1'b1;
    #3;
    if (BIAS_OK !== 1'b0) begin
      failures = failures + 1;
      $display("FAIL at %t: BIAS_OK high in power-down", $realtime);
    end
    if (VALID !== 1'b0 || D !== 6'd0) begin
      failures = failures + 1;
      $display("FAIL at %t: VALID or D not cleared by PD", $realtime);
    end
    #(t_ns - 3.0);
    if (CLKG !== 1'b0) begin
      failures = failures + 1;
      $display("FAIL at %t: CLKG runs in power-down", $realtime);
    end
  endtask

  // Release PD now; the model's BIAS_OK follows after its bias start-up; return the wake time.
  task automatic wake_and_time(output real t_wake);
    real t0, t_first;
    integer k, first_sample;
    t0 = $realtime;
    PD = 1'b0;
    @(posedge VALID);
    t_first = $realtime;
    t_wake = t_first - t0;
    // the sample behind the first valid code was taken after the release
    first_sample = -1;
    for (k = 0; k < sample_no; k = k + 1)
      if (t_first - t_sample[k] > 3.0 * T_NS - 10.0 && t_first - t_sample[k] < 3.0 * T_NS + 10.0)
        first_sample = k;
    if (first_sample < 0 || t_sample[first_sample] < t0 + core.tbias_us * 1000.0) begin
      failures = failures + 1;
      $display("FAIL: first valid code at %t is not from a sample after the release at %t", t_first, t0);
    end
    if (t_wake > T_WAKE_NS) begin
      failures = failures + 1;
      $display("FAIL: wake-up %0.1f ns > %0.1f ns with PD released at %t", t_wake, T_WAKE_NS, t0);
    end
  endtask

  integer c, ph;
  real tw;
  initial begin
    $timeformat(-9, 1, " ns", 12);
    // ---- 3. power-on with the state at its terminal count, PD low, BIAS_OK low (DR3) ----
    PD = 1'b0;
    force BIAS_OK = 1'bx;           // the flag is undefined while the supply ramps
`ifdef FLOW_NETLIST
    // the flow's final netlist keeps the count as three wires, not a vector
    force dut.\count[2] = 1'b1; force dut.\count[1] = 1'b0; force dut.\count[0] = 1'b0;
`else
    force dut.count = 3'd4;
`endif
    force dut.VALID = 1'b1;
    force dut.D = 6'd63;
    force dut.cap_rise = 1'b1;
    force dut.cap_fall = 1'b1;
    #100;
`ifdef FLOW_NETLIST
    release dut.\count[2] ; release dut.\count[1] ; release dut.\count[0] ;
`else
    release dut.count;
`endif
    release dut.VALID; release dut.D; release dut.cap_rise; release dut.cap_fall;
    #100;
    force BIAS_OK = 1'b0;           // supply up, bias not yet running
    t_release = $realtime;
    fork
      begin #6000; release BIAS_OK; end   // the model's flag, high since its start-up
      begin : watch_valid
        // VALID must stay low until the first counted sample's code: at least 3.5 T after BIAS_OK rises
        real t_end;
        t_end = 6200.0 + 3.0 * T_NS;
        while ($realtime < t_end) begin
          #10;
          if (VALID !== 1'b0) begin
            failures = failures + 1;
            $display("FAIL at %t: VALID high during power-on before any counted sample", $realtime);
            disable watch_valid;
          end
        end
      end
    join
    #(4.0 * T_NS);

    // ---- 1. every code ----
    for (c = 0; c < 64; c = c + 1) begin
      @(posedge CLK);
      x_in = -VREF + (c + 0.5) * LSB;
    end
    // a little past both ends: clipped to 0 and 63
    @(posedge CLK); x_in = -0.52;
    @(posedge CLK); x_in = 0.52;
    repeat (5) @(posedge CLK);

    // ---- 2. wake-up over one period of PD phases (DR1), with a moving input ----
    for (ph = 0; ph < 80; ph = ph + 1) begin
      power_down_for(5.0 * T_NS);
      // align to a rising CLK edge, then move by the phase
      @(posedge CLK);
      #(ph * 50.0);
      wake_and_time(tw);
      if (tw > worst_wake) begin
        worst_wake = tw;
        worst_phase = ph * 50.0;
      end
      repeat (2) @(posedge CLK);
    end

    // ---- 4. a last power-down ----
    power_down_for(2.0 * T_NS);

    $display("codes checked = %0d", checked);
    $display("wake_worst_us = %0.3f", worst_wake / 1000.0);
    $display("wake_worst_phase_ns = %0.0f", worst_phase);
    if (checked < 64 + 80) begin
      failures = failures + 1;
      $display("FAIL: only %0d codes checked", checked);
    end
    $display("failures = %0d", failures);
    $finish;
  end

  // the moving input during the wake sweep: a new mid-code value every period
  integer step = 0;
  always @(posedge CLK) if (PD === 1'b0 && $realtime > 300000.0) begin
    step = (step + 37) % 64;
    x_in = -VREF + (step + 0.5) * LSB;
  end
endmodule
