// Laufold core, real-number model: the five folding stages and the sixth comparator as the sequencer
// (rtl/laufold_seq.sv) sees them. Ports as spice/laufold_core.spice's digital side: CLKG, EN, PD in; the
// comparators' held decisions S[6:1] (the core's Q1..Q6) and BIAS_OK out; each stage's residue out as a real.
// The differential input x = V(INP) - V(INN) enters through the task drive() as a straight line (below).
//
// Equations. Stage k = 1..5 has input x_k: x_1 = x, the converter input; x_k = y_(k-1), the residue of the
// stage before, for k = 2..5; the sixth comparator's input is x_6 = y_5.
//
//   sampling instant t_s  odd stages (1, 3, 5) at CLKG falling, even stages (2, 4) and the sixth comparator
//                         at CLKG rising (the end of each one's sample phase); only while EN = 1 and PD = 0.
//   held value            h_k = x_k(t_s) + n_k,  n_k ~ N(0, sig_k)
//                         n_k is the kT/C noise of stage k's sampling capacitors, drawn by $dist_normal with a
//                         seed variable of its own for each stage (seed_k = seed + 7919 k, `seed` from the
//                         parameter file), so a run repeats. sig_k (V rms at the stage input) is an estimate
//                         from a `.noise` run that the fit makes.
//   sign                  s_k = (x_k(t_s) > thr_k)                      k = 2..6
//                         s_1 = (x(t_s - lag1) > thr_1)
//                         The comparator decides on its input, not on the capacitors' charge, so n_k is not in
//                         s_k. Stage 1's comparator sees the moving input lag1 earlier than the capacitors
//                         sample it (the lag measured on the comparator bench's slewing case). thr_k is the
//                         comparator's threshold at its own input, offset included.
//   residue               y_k = (1 - eps_k) gp_k ( 2 h_k - vp_k)        if s_k = 1
//                         y_k = (1 - eps_k) gn_k (-2 h_k - vn_k)        if s_k = 0
//                         formed in the amplify phase that follows t_s: gp_k and gn_k are the closed-loop
//                         gains of the two sides, vp_k and vn_k the effective references with the OTA's offset
//                         folded in, eps_k the unsettled fraction left at the end of the amplify phase.
//                         Ideal: gp = gn = 1, vp = vn = vref, eps = 0, so y = 2|x| - vref.
//   timing                S[k] = s_k from t_s + tdec until stage k's next decision; y_k takes its new value at
//                         t_s + tdec too and holds it (stage k+1 samples it half a period after t_s, at the end
//                         of the amplify phase, which is the value given here).
//   EN = 0                the clock generator is parked: no stage samples, and y_k = 0.
//   PD = 1                S = 0 and BIAS_OK = 0; BIAS_OK rises tbias after PD falls.
//
// The input: drive(x_ref, t_ref_ns, dxdt) makes the input, from the call on, the straight line
// x(t) = x_ref + dxdt (t - t_ref) (V, ns, V/s); a caller drives a curve by its tangent at the next sampling
// instant, so x(t_s) is exact and x(t_s - lag1) exact to first order in lag1. test_input(k, v) replaces stage
// k's input x_k (k = 1..6; the comparator's and the capacitors' alike) by v; test_input(0, 0) ends it.
//
// Parameters are read at time 0 from the file named by +params=FILE: one `name value` a line, `#` starts a
// comment. Every name below is required, once; an unknown, repeated or missing name, a line that does not
// parse, or a value out of its range stops the run ($fatal):
//   vref (V)      the converter's reference, half the differential full scale: the ideal vp_k and vn_k, and
//                 the range over which the harness searches thresholds (the residue uses vp_k and vn_k)
//   gp_k gn_k vp_k (V) vn_k (V) eps_k sig_k (V rms)                                k = 1..5
//   thr_k (V)                                                                      k = 1..6
//   lag1_ns  tdec_ns (0 to 1000, under a quarter period)  tbias_us  seed (an integer)

`timescale 1ns / 1ps

module laufold_core_model (
    input  logic       CLKG,     // gated clock from the sequencer
    input  logic       EN,       // 1 = clock generator running
    input  logic       PD,       // 1 = powered down
    output logic [6:1] S,        // held decisions s1..s6 (the core's Q1..Q6)
    output logic       BIAS_OK,  // 1 = bias current present
    output real        res1,     // stage residues y_1..y_5 (V), for probing
    output real        res2,
    output real        res3,
    output real        res4,
    output real        res5
);

  // ---------------------------------------------------------------- parameters
  real vref;
  real gp [1:5], gn [1:5], vp [1:5], vn [1:5], eps [1:5], sig [1:5];
  real thr [1:6];
  real lag1_ns, tdec_ns, tbias_us;
  integer seed;
  integer seed1, seed2, seed3, seed4, seed5;  // the noise generators' own seed variables
  bit params_ready = 1'b0;

  localparam int NP = 41;  // vref; gp, vp, gn, vn, eps, sig of five stages; six thresholds; four more
  string pname [0:NP-1];
  real   pval  [0:NP-1];
  bit    pseen [0:NP-1];

  task automatic param_names;
    int i, k;
    i = 0;
    pname[i++] = "vref";
    for (k = 1; k <= 5; k++) begin
      pname[i++] = $sformatf("gp_%0d", k);
      pname[i++] = $sformatf("vp_%0d", k);
      pname[i++] = $sformatf("gn_%0d", k);
      pname[i++] = $sformatf("vn_%0d", k);
      pname[i++] = $sformatf("eps_%0d", k);
      pname[i++] = $sformatf("sig_%0d", k);
    end
    for (k = 1; k <= 6; k++) pname[i++] = $sformatf("thr_%0d", k);
    pname[i++] = "lag1_ns";
    pname[i++] = "tdec_ns";
    pname[i++] = "tbias_us";
    pname[i++] = "seed";
    if (i != NP) $fatal(1, "laufold_core_model: %0d parameter names, expected %0d", i, NP);
  endtask

  function automatic real p(input string name);
    int i;
    for (i = 0; i < NP; i++) if (pname[i] == name) return pval[i];
    $fatal(1, "laufold_core_model: no parameter %s", name);
  endfunction

  task automatic read_params;
    string fname, line, name, extra;
    int fd, n, i, j, k, lineno, found;
    real v;
    param_names();
    for (i = 0; i < NP; i++) pseen[i] = 1'b0;
    if (!$value$plusargs("params=%s", fname))
      $fatal(1, "laufold_core_model: no parameter file (+params=FILE)");
    fd = $fopen(fname, "r");
    if (fd == 0) $fatal(1, "laufold_core_model: cannot open parameter file %s", fname);
    lineno = 0;
    while ($fgets(line, fd) > 0) begin
      lineno++;
      for (j = 0; j < line.len(); j++)
        if (line[j] == "#") begin
          line = line.substr(0, j - 1);
          break;
        end
      name = "";
      extra = "";
      n = $sscanf(line, "%s %f %s", name, v, extra);
      if (n <= 0 && name == "") continue;  // blank or comment only
      if (n != 2 || v != v || v > 1e30 || v < -1e30)
        $fatal(1, "laufold_core_model: %s line %0d: not `name value`: %s", fname, lineno, line);
      found = -1;
      for (i = 0; i < NP; i++) if (pname[i] == name) found = i;
      if (found < 0) $fatal(1, "laufold_core_model: %s line %0d: unknown parameter %s", fname, lineno, name);
      if (pseen[found]) $fatal(1, "laufold_core_model: %s line %0d: %s given twice", fname, lineno, name);
      pseen[found] = 1'b1;
      pval[found] = v;
    end
    $fclose(fd);
    for (i = 0; i < NP; i++)
      if (!pseen[i]) $fatal(1, "laufold_core_model: %s: parameter %s missing", fname, pname[i]);

    vref = p("vref");
    for (k = 1; k <= 5; k++) begin
      gp[k]  = p($sformatf("gp_%0d", k));
      gn[k]  = p($sformatf("gn_%0d", k));
      vp[k]  = p($sformatf("vp_%0d", k));
      vn[k]  = p($sformatf("vn_%0d", k));
      eps[k] = p($sformatf("eps_%0d", k));
      sig[k] = p($sformatf("sig_%0d", k));
      if (!(gp[k] > 0.0 && gn[k] > 0.0)) $fatal(1, "laufold_core_model: gp_%0d, gn_%0d must be > 0", k, k);
      if (!(eps[k] >= 0.0 && eps[k] < 1.0)) $fatal(1, "laufold_core_model: eps_%0d must be in [0, 1)", k);
      if (!(sig[k] >= 0.0)) $fatal(1, "laufold_core_model: sig_%0d must be >= 0", k);
    end
    for (k = 1; k <= 6; k++) thr[k] = p($sformatf("thr_%0d", k));
    lag1_ns  = p("lag1_ns");
    tdec_ns  = p("tdec_ns");
    tbias_us = p("tbias_us");
    v        = p("seed");
    if (!(vref > 0.0)) $fatal(1, "laufold_core_model: vref must be > 0");
    // a decision must be out before the harness and the sequencer read it (a quarter and half a period on)
    if (!(tdec_ns >= 0.0 && tdec_ns < 1000.0)) $fatal(1, "laufold_core_model: tdec_ns must be in [0, 1000)");
    if (!(lag1_ns > -1000.0 && lag1_ns < 1000.0)) $fatal(1, "laufold_core_model: |lag1_ns| must be < 1000");
    if (!(tbias_us >= 0.0)) $fatal(1, "laufold_core_model: tbias_us must be >= 0");
    if (v != $floor(v) || v < 0.0 || v > 2147483647.0)
      $fatal(1, "laufold_core_model: seed must be a whole number from 0 to 2^31 - 1");
    seed = $rtoi(v);
    seed1 = seed + 7919 * 1;
    seed2 = seed + 7919 * 2;
    seed3 = seed + 7919 * 3;
    seed4 = seed + 7919 * 4;
    seed5 = seed + 7919 * 5;
    params_ready = 1'b1;
  endtask

  // ---------------------------------------------------------------- noise: one generator a stage
  // n_k ~ N(0, sig_k): $dist_normal returns an integer, so it draws in units of 1e-8 sigma
  function automatic real noise(input int k);
    integer z;
    case (k)
      1: z = $dist_normal(seed1, 0, 100000000);
      2: z = $dist_normal(seed2, 0, 100000000);
      3: z = $dist_normal(seed3, 0, 100000000);
      4: z = $dist_normal(seed4, 0, 100000000);
      default: z = $dist_normal(seed5, 0, 100000000);
    endcase
    return sig[k] * z * 1e-8;
  endfunction

  // ---------------------------------------------------------------- the input
  real x_ref = 0.0, t_ref_ns = 0.0, dxdt = 0.0;

  // From now on the input is x(t) = x_ref + dxdt (t - t_ref): V, ns, V/s.
  task automatic drive(input real x_at, input real t_at_ns, input real slope);
    x_ref = x_at;
    t_ref_ns = t_at_ns;
    dxdt = slope;
  endtask

  function automatic real x_in(input real t_ns);
    return x_ref + dxdt * (t_ns - t_ref_ns) * 1e-9;
  endfunction

  int  test_stage = 0;  // 0: none; k: stage k's input is xtest
  real xtest = 0.0;

  task automatic test_input(input int k, input real v);
    if (k < 0 || k > 6) $fatal(1, "laufold_core_model: test_input stage %0d", k);
    test_stage = k;
    xtest = v;
  endtask

  // ---------------------------------------------------------------- one stage
  // Stage k at its sampling instant: input x_s seen by the capacitors, x_c seen by the comparator.
  task automatic stage(input int k, input real x_s, input real x_c, output bit s, output real y);
    real h;
    if (test_stage == k) begin
      x_s = xtest;
      x_c = xtest;
    end
    h = x_s + noise(k);
    s = x_c > thr[k];
    if (s) y = (1.0 - eps[k]) * gp[k] * ( 2.0 * h - vp[k]);
    else   y = (1.0 - eps[k]) * gn[k] * (-2.0 * h - vn[k]);
  endtask

  // ---------------------------------------------------------------- the stages on the clock
  logic [6:1] s_q = '0;   // comparators' SR latches
  integer epoch = 0;      // advanced by power-down and parking: cancels decisions still in flight

  initial begin
    res1 = 0.0; res2 = 0.0; res3 = 0.0; res4 = 0.0; res5 = 0.0;
    read_params();
  end

  function automatic bit awake;
    return EN === 1'b1 && PD === 1'b0;
  endfunction

  // End of the odd stages' sample phase: stage 1 takes the input, stages 3 and 5 the residues of 2 and 4.
  always @(negedge CLKG) if (awake()) begin : odd_stages
    real t_s, y1, y3, y5;
    bit s1, s3, s5;
    integer e;
    e = epoch;
    t_s = $realtime;
    stage(1, x_in(t_s), x_in(t_s - lag1_ns), s1, y1);
    stage(3, res2, res2, s3, y3);
    stage(5, res4, res4, s5, y5);
    #(tdec_ns);
    if (e == epoch) begin
      s_q[1] = s1; s_q[3] = s3; s_q[5] = s5;
      res1 = y1;   res3 = y3;   res5 = y5;
    end
  end

  // End of the even stages' sample phase: stages 2 and 4 and the sixth comparator.
  always @(posedge CLKG) if (awake()) begin : even_stages
    real y2, y4, x6;
    bit s2, s4, s6;
    integer e;
    e = epoch;
    stage(2, res1, res1, s2, y2);
    stage(4, res3, res3, s4, y4);
    x6 = test_stage == 6 ? xtest : res5;
    s6 = x6 > thr[6];
    #(tdec_ns);
    if (e == epoch) begin
      s_q[2] = s2; s_q[4] = s4; s_q[6] = s6;
      res2 = y2;   res4 = y4;
    end
  end

  // Parked: no sampling, residues reset. Powered down: decisions cleared as well.
  always @(negedge EN or posedge PD) begin
    epoch = epoch + 1;
    res1 = 0.0; res2 = 0.0; res3 = 0.0; res4 = 0.0; res5 = 0.0;
    if (PD !== 1'b0) s_q = '0;
  end

  assign S = PD === 1'b0 ? s_q : 6'b0;

  // ---------------------------------------------------------------- bias
  bit bias_q = 1'b0;
  integer bias_gen = 0;

  task automatic bias_timer(input integer g);
    wait (params_ready);
    #(tbias_us * 1000.0);
    if (g == bias_gen && PD === 1'b0) bias_q = 1'b1;
  endtask

  always @(PD) begin
    bias_gen = bias_gen + 1;
    bias_q = 1'b0;
    if (PD === 1'b0) fork bias_timer(bias_gen); join_none
  end

  // PD low from time 0 on, with no event on it, is a release at time 0
  initial #0 if (PD === 1'b0 && bias_gen == 0) fork bias_timer(0); join_none

  assign BIAS_OK = PD === 1'b0 && bias_q;

endmodule
