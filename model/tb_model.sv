// Harness of the core's real-number model (model/laufold_model.sv): the sequencer's RTL (rtl/laufold_seq.sv)
// unchanged around the model, as on the chip. CLK 4 us, rising at 0.5 us + k 4 us (as the converter benches'
// clock), PD released at 1 us. Parameters: +params=FILE (read by the model). The mode is a plusarg:
//
//   +mode=ramp +n=N +out=FILE
//       a ramp from -0.52 V to +0.52 V over N samples, linear in time, sampled at its mid-points: sample j
//       (j = 0..N-1, taken at 30.5 us + j T) sees x = -0.52 + 1.04 (j + 1/2) / N. A code is 15.625 mV wide,
//       so it gets N x 15.625 / 1040 hits: 61.5 at N = 4096, 123 at N = 8192.
//   +mode=sine +n=N +cycles=M +amp=A +out=FILE
//       a coherent sine, A volts peak, M periods in N samples; sample j taken at 30.5 us + j T sees
//       x = A sin(2 pi M j / N + phi0), phi0 = 0.3 (2 pi / N): the sample phases, modulo pi, are 2 pi / N
//       apart, and none lies nearer than 0.3 of that to a zero crossing (as benches/sine.sp).
//     Both write one line per CLK rising edge from the first one that reads VALID high on,
//     `t_s pd valid code` (the time in seconds, then PD, VALID and D as read), until the edge that reads
//     sample N-1's code (3.5 T after it was taken), under a header line `# t_s pd valid code`, and close
//     with `# end R`, R the number of lines (a record without it did not finish).
//   +mode=residue +in=FILE +out=FILE
//       for each x in FILE (one a line, `#` comments): x held for 4 periods, then the residues and decisions
//       of one sample followed through the pipeline, read from the model's outputs a quarter period after
//       each stage's sampling instant: `x res_1 ... res_5 s_1 ... s_6`; then `# end R`.
//   +mode=threshold +out=FILE
//       for each comparator k = 1..6, the input of stage k (through the model's test input) at which s_k,
//       read from the model's S output, changes: a binary search from [-vref, +vref] to a bracket of at most
//       1 uV, one decision a period; `k thr_measured_V` (the bracket's middle); then `# end 6`.
//
// The input reaches the model as the line tangent to it at the next stage-1 sampling instant, written at
// each CLK rising edge, half a period before that instant (the model's drive()).

`timescale 1ns / 1ps

module tb_model;
  localparam real T_NS       = 4000.0;   // 250 kS/s
  localparam real T_CLK0_NS  = 500.0;    // first CLK rising edge
  localparam real T_PD_NS    = 1000.0;   // PD falls
  localparam real T_FIRST_NS = 30500.0;  // first counted sample (a CLK falling edge), after the wake-up
  localparam real PI         = 3.14159265358979323846;

  logic CLK = 1'b0, PD = 1'b1;
  wire  CLKG, EN, BIAS_OK, VALID;
  wire  [6:1] S;
  wire  [5:0] D;
  real  res1, res2, res3, res4, res5;

  laufold_seq seq (.CLK(CLK), .PD(PD), .BIAS_OK(BIAS_OK), .S(S), .CLKG(CLKG), .EN(EN), .D(D), .VALID(VALID));
  laufold_core_model core (.CLKG(CLKG), .EN(EN), .PD(PD), .S(S), .BIAS_OK(BIAS_OK),
                           .res1(res1), .res2(res2), .res3(res3), .res4(res4), .res5(res5));

  initial begin
    #(T_CLK0_NS);
    forever begin
      CLK = 1'b1;
      #(T_NS / 2.0);
      CLK = 1'b0;
      #(T_NS / 2.0);
    end
  end

  initial begin
    #(T_PD_NS);
    PD = 1'b0;
  end

  // ---------------------------------------------------------------- plusargs
  string mode, out_name, in_name;
  integer n = 0, cycles = 0, fd_out = 0, lines = 0;
  real amp = 0.0;

  function automatic integer int_arg(input string name);
    integer v;
    if (!$value$plusargs({name, "=%d"}, v)) $fatal(1, "tb_model: +%s=N missing", name);
    return v;
  endfunction

  // ---------------------------------------------------------------- the input
  // x(t) and dx/dt (V/s) of the ramp and sine modes, t in ns
  task automatic stimulus(input real t, output real x, output real slope);
    real u, w;
    if (mode == "ramp") begin
      // linear from -0.52 V at T_FIRST - T/2 to +0.52 V at T_FIRST + (N - 1/2) T; the left slope at a corner
      u = (t - (T_FIRST_NS - T_NS / 2.0)) / (n * T_NS);
      if (u <= 0.0) begin
        x = -0.52;
        slope = 0.0;
      end else if (u <= 1.0) begin
        x = -0.52 + 1.04 * u;
        slope = 1.04 / (n * T_NS * 1e-9);
      end else begin
        x = 0.52;
        slope = 0.0;
      end
    end else begin
      w = 2.0 * PI * cycles / (n * T_NS * 1e-9);      // rad/s
      u = w * (t - T_FIRST_NS) * 1e-9 + 0.3 * 2.0 * PI / n;
      x = amp * $sin(u);
      slope = amp * w * $cos(u);
    end
  endtask

  // ramp and sine: the tangent at the next CLK falling edge, the next stage-1 sampling instant
  always @(posedge CLK) if (mode == "ramp" || mode == "sine") begin : drive_input
    real t_s, x, slope;
    t_s = $realtime + T_NS / 2.0;
    stimulus(t_s, x, slope);
    core.drive(x, t_s, slope);
  end

  // ---------------------------------------------------------------- the record (ramp, sine)
  bit recording = 1'b0;
  always @(posedge CLK) if (mode == "ramp" || mode == "sine") begin
    if (VALID === 1'b1) recording = 1'b1;
    if (recording) begin
      $fdisplay(fd_out, "%.9e %0d %0d %0d", $realtime * 1e-9, PD, VALID, D);
      lines = lines + 1;
    end
  end

  task automatic record_run;
    real t_end;
    n = int_arg("n");
    if (mode == "ramp" && n < 64) $fatal(1, "tb_model: a ramp needs +n >= 64");
    if (mode == "sine") begin
      cycles = int_arg("cycles");
      if (!$value$plusargs("amp=%f", amp)) $fatal(1, "tb_model: +amp=A missing");
      if (n < 8 || cycles <= 0 || 2 * cycles >= n) $fatal(1, "tb_model: +n=%0d +cycles=%0d", n, cycles);
    end
    $fdisplay(fd_out, "# t_s pd valid code");
    // the CLK rising edge that reads sample N-1's code, and a little more
    t_end = T_FIRST_NS + (n - 1) * T_NS + 3.5 * T_NS + 10.0;
    #(t_end);
  endtask

  // ---------------------------------------------------------------- residue mode
  task automatic residue_run;
    integer fd_in, k, lineno, cnt;
    string line, extra;
    real x, r [1:5];
    logic [6:1] s;
    if (!$value$plusargs("in=%s", in_name)) $fatal(1, "tb_model: +in=FILE missing");
    fd_in = $fopen(in_name, "r");
    if (fd_in == 0) $fatal(1, "tb_model: cannot open %s", in_name);
    $fdisplay(fd_out, "# x res_1 res_2 res_3 res_4 res_5 s_1 s_2 s_3 s_4 s_5 s_6");
    wait (EN === 1'b1);
    repeat (2) @(posedge CLK);
    lineno = 0;
    while ($fgets(line, fd_in) > 0) begin
      lineno++;
      for (k = 0; k < line.len(); k++)
        if (line[k] == "#") begin
          line = line.substr(0, k - 1);
          break;
        end
      extra = "";
      cnt = $sscanf(line, "%f %s", x, extra);
      if (cnt <= 0 && extra == "") continue;
      if (cnt != 1 || x != x) $fatal(1, "tb_model: %s line %0d: not one number: %s", in_name, lineno, line);
      @(posedge CLK);
      core.drive(x, $realtime, 0.0);
      repeat (4) @(posedge CLK);
      // one sample: stage 1 at CLKG falling, stage 2 half a period later, and so on
      @(negedge CLKG); #(T_NS / 4.0); r[1] = res1; s[1] = S[1];
      @(posedge CLKG); #(T_NS / 4.0); r[2] = res2; s[2] = S[2];
      @(negedge CLKG); #(T_NS / 4.0); r[3] = res3; s[3] = S[3];
      @(posedge CLKG); #(T_NS / 4.0); r[4] = res4; s[4] = S[4];
      @(negedge CLKG); #(T_NS / 4.0); r[5] = res5; s[5] = S[5];
      @(posedge CLKG); #(T_NS / 4.0);              s[6] = S[6];
      $fdisplay(fd_out, "%.9e %.9e %.9e %.9e %.9e %.9e %0d %0d %0d %0d %0d %0d",
                x, r[1], r[2], r[3], r[4], r[5], s[1], s[2], s[3], s[4], s[5], s[6]);
      lines = lines + 1;
    end
    $fclose(fd_in);
  endtask

  // ---------------------------------------------------------------- threshold mode
  // s_k for stage k's input held at v: set the test input, wait for stage k's next sampling instant (odd
  // stages at CLKG falling, even stages and the sixth comparator at CLKG rising), read S[k] a quarter
  // period later.
  task automatic decide(input integer k, input real v, output logic s);
    core.test_input(k, v);
    if (k % 2 == 1) @(negedge CLKG);
    else            @(posedge CLKG);
    #(T_NS / 4.0);
    s = S[k];
    if (s !== 1'b0 && s !== 1'b1) $fatal(1, "tb_model: S[%0d] = %b", k, s);
  endtask

  task automatic threshold_run;
    integer k;
    real lo, hi, mid;
    logic s;
    wait (EN === 1'b1);
    repeat (2) @(posedge CLK);
    for (k = 1; k <= 6; k++) begin
      lo = -core.vref;
      hi = core.vref;
      decide(k, lo, s);
      if (s !== 1'b0) $fatal(1, "tb_model: s_%0d = 1 at %g V: no threshold in range", k, lo);
      decide(k, hi, s);
      if (s !== 1'b1) $fatal(1, "tb_model: s_%0d = 0 at %g V: no threshold in range", k, hi);
      while (hi - lo > 1e-6) begin
        mid = 0.5 * (lo + hi);
        decide(k, mid, s);
        if (s) hi = mid;
        else   lo = mid;
      end
      $fdisplay(fd_out, "%0d %.9e", k, 0.5 * (lo + hi));
      lines = lines + 1;
    end
    core.test_input(0, 0.0);
  endtask

  // ---------------------------------------------------------------- run
  initial begin
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "tb_model: +mode=ramp|sine|residue|threshold missing");
    if (!$value$plusargs("out=%s", out_name)) $fatal(1, "tb_model: +out=FILE missing");
    fd_out = $fopen(out_name, "w");
    if (fd_out == 0) $fatal(1, "tb_model: cannot write %s", out_name);
    if (mode != "residue" && mode != "threshold") core.drive(-0.52, 0.0, 0.0);
    if (mode == "ramp" || mode == "sine")  record_run();
    else if (mode == "residue")            residue_run();
    else if (mode == "threshold")          threshold_run();
    else $fatal(1, "tb_model: unknown mode %s", mode);
    $fdisplay(fd_out, "# end %0d", lines);
    $fclose(fd_out);
    $finish;
  end

endmodule
