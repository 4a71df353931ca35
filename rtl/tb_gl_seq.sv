// tb_gl_seq: self-checking bench of the sequencer gl_seq, with its reset test.
//
// The receiver is a wake model: OUT becomes valid T_WAKE after PD falls and is invalid at once
// when PD rises. A power-on reset counts as a power-down: OUT becomes valid T_WAKE after the
// later of PD's and POR's falls. T_WAKE is the longest wake of the locked wake row in the CI run
// (`signoff run signoff/gleam-link.toml`, ff corner, worst of 30 mismatch samples); COUNT follows
// from it as gl_seq's heading says, ceil(T_WAKE / T_CLK) - 2.
//
// Every check is counted in `checks`; a failed one prints one line ("FAIL at T ns: what") and
// is counted in `failures`. Checked throughout, from the first POR assertion to the end:
//   - READY against a cycle-accurate reference model written here: READY is high from the
//     (COUNT + 3)th rising CLK edge after PD and POR are both low, until either rises;
//   - the wake model: READY never high while OUT is not valid, with the COUNT in use at least
//     the bench's COUNT (the COUNT = 0 case runs with it off);
// both 1 ps after every CLK edge and every change of PD or POR, and the wake model also at
// every rise of READY. The cases below add their own checks: the edge at which READY rises,
// that it stays high, and that it falls within 1 ns of PD or POR.
//
// The reset test is the module gl_seq_reset_test below: from the first POR assertion to the
// end it samples READY (=== 1'bx, === 1'bz) at every CLK edge and every STEP, and counts the
// unknown samples in `unknown_outputs`. The bench starts with PD low, COUNT set, POR and CLK
// unknown, and applies only POR; a second POR later holds PD and COUNT unknown.
//
// Stimulus changes PD and POR at least 20 ps from any CLK edge, except in the phase sweep, where
// PD rises on the CLK edges on purpose: a fall on a rising edge would leave the edge count to
// the simulator's event order. The run is bounded in simulated time (T_LIMIT); past it the bench
// stops with $fatal and prints no figures.
//
// The end prints, one a line: failures = N, checks = N, unknown_outputs = N, END tb_gl_seq.
`timescale 1ns / 1ps
`default_nettype none

module tb_gl_seq #(
    parameter real T_WAKE   = 354.6,  // ns, longest wake of the CI run (ff, 30 samples)
    parameter real T_CLK    = 10.0,   // ns, 100 MHz
    parameter int  COUNT    = int'($ceil(T_WAKE / T_CLK)) - 2,  // 34 with the defaults
    parameter int  SEED     = 1931,   // fixed seed of the random sequence
    parameter int  N_RANDOM = 400,    // PD toggles in the random sequence
    parameter real STEP     = 0.25,   // ns, fine sampling step of the reset test
    parameter real T_LIMIT  = 2.0e6   // ns, simulated-time bound of the run
);

  localparam real EPS  = 0.001;                    // ns: one time step, the sampling delay
  localparam int  T_PS = int'(T_CLK * 1000.0);     // clock period in ps
  localparam int  GUARD_PS = 20;                   // ps kept between a PD or POR change and a CLK edge

  logic       CLK, PD, POR;
  logic [7:0] count_in;                             // the COUNT pins
  wire        READY;

  gl_seq dut (.CLK(CLK), .PD(PD), .POR(POR), .COUNT(count_in), .READY(READY));

  int failures = 0, checks = 0;
  int unknown_outputs, reset_samples;
  bit armed = 0;  // set at the first POR assertion

  gl_seq_reset_test #(.STEP(STEP)) reset_test (
      .CLK(CLK), .POR(POR), .READY(READY),
      .unknown_outputs(unknown_outputs), .samples(reset_samples));

  // ---------------------------------------------------------------- checks
  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %0.3f ns: %s", $realtime, what);
    end
  endtask

  // ---------------------------------------------------------------- clock
  // CLK is unknown until clk_run first rises. Clearing clk_run stops CLK low at the end of the
  // cycle; with stop_high also set, it stops high at the next rising edge.
  bit clk_run = 0, stop_high = 0;
  int n_rise = 0;            // rising CLK edges since time 0
  longint t_rise_ps = 0;     // time of the last rising CLK edge

  initial CLK = 1'bx;
  always begin
    wait (clk_run);
    #(T_CLK / 2) CLK = 1'b1;
    wait (clk_run || !stop_high);
    #(T_CLK / 2) CLK = 1'b0;
  end

  function automatic longint now_ps();
    return longint'($realtime * 1000.0 + 0.5);
  endfunction

  always @(posedge CLK) begin
    n_rise++;
    t_rise_ps = now_ps();
  end

  // ---------------------------------------------------------------- reference and wake models
  bit      released = 0;     // PD and POR both low
  int      ref_edges = 0;    // rising CLK edges since the release
  realtime t_release = 0;    // time of the release

  always @(PD or POR) begin
    if (PD !== 1'b0 || POR !== 1'b0) begin
      released  = 0;
      ref_edges = 0;
    end else if (!released) begin
      released  = 1;
      t_release = $realtime;
    end
  end

  always @(posedge CLK)
    if (released && ref_edges < 1000000) ref_edges++;

  function automatic bit ref_ready();
    return released && (ref_edges >= int'(count_in) + 3);
  endfunction

  function automatic bit out_valid();
    return released && ($realtime - t_release >= T_WAKE);
  endfunction

  function automatic bit wake_checked();
    return int'(count_in) >= COUNT;
  endfunction

  task automatic model_checks(input string at);
    if (armed) begin
      check(READY === ref_ready(),
            $sformatf("READY = %b, reference %b (%0d rising edges since release, COUNT = %0d), %s",
                      READY, ref_ready(), ref_edges, count_in, at));
      if (wake_checked())
        check(!(READY === 1'b1 && !out_valid()),
              $sformatf("READY high while OUT is not valid (%0.3f ns after release), %s",
                        released ? $realtime - t_release : 0.0, at));
    end
  endtask

  always @(posedge CLK) begin #EPS; model_checks("1 ps after a rising CLK edge"); end
  always @(negedge CLK) begin #EPS; model_checks("1 ps after a falling CLK edge"); end
  always @(PD or POR)   begin #EPS; model_checks("1 ps after PD or POR changed"); end
  int      n_ready = 0;        // rises of READY after the first POR assertion
  realtime t_shortest = 1e9;  // shortest release-to-READY time with the wake model checked
  always @(posedge READY)
    if (armed) begin
      n_ready++;
      if (wake_checked()) begin
        check(out_valid(), $sformatf("READY rose %0.3f ns after release, before OUT is valid",
                                     released ? $realtime - t_release : 0.0));
        if (released && $realtime - t_release < t_shortest) t_shortest = $realtime - t_release;
      end
    end

  // ---------------------------------------------------------------- stimulus helpers
  task automatic wait_ps(input longint d);
    if (d > 0) #(d / 1000.0);
  endtask

  // n rising edges (n >= 1), then p_ps after the last one; p_ps = 0 acts on the edge itself
  task automatic at_phase(input int n, input int p_ps);
    longint t0;
    repeat (n) @(posedge CLK);
    t0 = now_ps();
    wait_ps(t0 + p_ps - now_ps());
  endtask

  // Called at a release (PD and POR just fell): READY must be low now, low after rising edges
  // 1 to COUNT + 2, and high after edge COUNT + 3.
  task automatic expect_rise(input string label);
    int n, k, rose_at;
    n = int'(count_in) + 3;
    #EPS;
    check(released && READY === 1'b0, $sformatf("%s: READY = %b at the release", label, READY));
    rose_at = -1;
    for (k = 0; k < n + 8 && rose_at < 0; k++) begin
      @(posedge CLK);
      #EPS;
      if (READY === 1'b1) rose_at = ref_edges;
    end
    check(rose_at == n, $sformatf("%s: READY rose at rising edge %0d after the release, expected %0d%s",
                                  label, rose_at, n, rose_at < 0 ? " (not by the bound)" : ""));
  endtask

  // READY must stay high for n more rising edges (PD and POR held low)
  task automatic hold_high(input int n, input string label);
    int k, fell_at;
    logic fell_to;
    fell_at = -1;
    for (k = 1; k <= n; k++) begin
      @(posedge CLK);
      #EPS;
      if (READY !== 1'b1 && fell_at < 0) begin
        fell_at = ref_edges;
        fell_to = READY;
      end
    end
    check(fell_at < 0, $sformatf("%s: READY = %b at rising edge %0d after the release, held for %0d edges",
                                 label, fell_to, fell_at, n));
  endtask

  // READY must be low 1 ns after PD or POR rose (with CLK running or not)
  // PD high with a new COUNT, released at a phase, READY at its exact edge, then held
  task automatic count_case(input logic [7:0] value, input int release_ps, input int hold,
                            input string label);
    at_phase(1, 4000);
    PD = 1'b1;
    count_in = value;
    at_phase(2, release_ps);
    PD = 1'b0;
    expect_rise(label);
    hold_high(hold, label);
  endtask

  task automatic expect_fall(input string label);
    #1.0;
    check(READY === 1'b0, $sformatf("%s: READY = %b 1 ns after PD or POR rose", label, READY));
  endtask

  // random integer in [lo, hi] from the fixed seed
  int seed = SEED;
  function automatic int rnd(input int lo, input int hi);
    return lo + int'($unsigned($random(seed)) % (hi - lo + 1));
  endfunction

  // a delay of about d_ps, moved so that it ends at least GUARD_PS from any CLK edge
  // (the clock runs without stopping while it is used)
  function automatic longint off_edge(input longint d_ps);
    longint off;
    off = (now_ps() + d_ps - t_rise_ps) % (T_PS / 2);
    if (off < GUARD_PS) return d_ps + GUARD_PS;
    if (off > T_PS / 2 - GUARD_PS) return d_ps - GUARD_PS;
    return d_ps;
  endfunction

  // ---------------------------------------------------------------- watchdog
  initial begin
    #(T_LIMIT);
    $fatal(1, "tb_gl_seq: simulated-time bound of %0.0f ns reached; the bench did not end", T_LIMIT);
  end

  // ---------------------------------------------------------------- cases
  int i, n_before, n_low, n_ready_cases;
  longint d;

  initial begin
    check(COUNT >= 0 && COUNT <= 255, $sformatf("COUNT = %0d does not fit COUNT[7:0]", COUNT));

    // RESET TEST, FIRST START: PD low and COUNT at the bench's value from time 0, POR and CLK
    // unknown; then only the power-on reset is applied
    PD = 1'b0;
    count_in = COUNT[7:0];
    POR = 1'bx;
    #1.0 POR = 1'b1;
    armed = 1;
    #EPS check(READY === 1'b0, "READY not low right after POR rose, CLK unknown");
    #2.0 clk_run = 1;                       // CLK starts from unknown
    at_phase(6, 3700);
    check(READY === 1'b0, "READY not low during POR with PD low and CLK running");
    POR = 1'b0;
    expect_rise("power-on reset with PD low");
    hold_high(300, "power-on reset with PD low");   // more than 256 cycles: a wrapped counter shows

    // RESET TEST, SECOND START: POR again with PD and COUNT unknown, then at power-up values
    // with PD high
    at_phase(1, 2300);
    POR = 1'b1;
    expect_fall("second POR");
    PD = 1'bx;
    count_in = 8'bx;
    at_phase(5, 6100);
    check(READY === 1'b0, "READY not low during POR with PD and COUNT unknown");
    PD = 1'b1;
    count_in = COUNT[7:0];
    at_phase(3, 4200);
    POR = 1'b0;
    at_phase(10, 0);
    check(READY === 1'b0, "READY not low after POR with PD high");
    at_phase(1, 7700);
    PD = 1'b0;
    expect_rise("PD falls after POR with PD high");

    // READY LOW RIGHT AFTER PD RISES, at 20 phases of CLK (phase 0: on a rising edge)
    for (i = 0; i < 20; i++) begin
      at_phase(2, i * T_PS / 20);
      PD = 1'b1;
      expect_fall($sformatf("PD rose %0.1f ns after a rising edge", i * T_CLK / 20));
      at_phase(2, 3300 + 250 * i);
      PD = 1'b0;
      expect_rise($sformatf("PD fall after the phase-%0d rise", i));
    end

    // DR10: a PD pulse of 0.3 clock period, with READY high (between edges, and across a rising
    // edge), and during the count
    at_phase(1, 1300);
    PD = 1'b1;
    #(0.3 * T_CLK / 2) check(READY === 1'b0, "READY not low within a 0.3-period PD pulse");
    #(0.3 * T_CLK / 2) PD = 1'b0;
    expect_rise("0.3-period PD pulse, READY high");
    at_phase(1, 8500);
    PD = 1'b1;
    #(0.3 * T_CLK) PD = 1'b0;               // ends 1.5 ns after the next rising edge
    expect_rise("0.3-period PD pulse across a rising edge");
    at_phase(1, 2500);
    PD = 1'b1;
    at_phase(3, 4100);
    PD = 1'b0;
    repeat (20) @(posedge CLK);              // counting, READY low
    at_phase(1, 6100);
    PD = 1'b1;
    #(0.3 * T_CLK) PD = 1'b0;
    expect_rise("0.3-period PD pulse during the count (the count restarts)");

    // DR10: PD raised while CLK is stopped low, READY high
    at_phase(1, 1000);
    clk_run = 0;                              // CLK stops low at the falling edge
    @(negedge CLK);
    #50.0 n_before = n_rise;
    PD = 1'b1;
    expect_fall("PD rose with CLK stopped low");
    check(n_rise == n_before, "a CLK edge came while CLK was stopped");
    #100.0 PD = 1'b0;
    #200.0 check(READY === 1'b0 && n_rise == n_before, "READY not low with CLK stopped after PD fell");
    clk_run = 1;                              // edge 1 is the first rising edge from here
    expect_rise("CLK resumed after PD rose and fell with CLK stopped low");

    // the same, CLK stopped high
    at_phase(1, 6000);
    stop_high = 1;
    clk_run = 0;                              // CLK stops high at the next rising edge
    @(posedge CLK);
    #50.0 n_before = n_rise;
    check(READY === 1'b1, "READY not high before PD with CLK stopped high");
    PD = 1'b1;
    expect_fall("PD rose with CLK stopped high");
    #100.0 PD = 1'b0;
    #200.0 check(READY === 1'b0 && n_rise == n_before, "READY not low with CLK stopped high after PD fell");
    clk_run = 1;
    stop_high = 0;
    expect_rise("CLK resumed after PD rose and fell with CLK stopped high");

    // and during the count: CLK stops, a PD pulse, CLK resumes; the count restarts from zero
    at_phase(1, 3000);
    PD = 1'b1;
    at_phase(2, 3000);
    PD = 1'b0;
    repeat (20) @(posedge CLK);
    at_phase(1, 1000);
    clk_run = 0;
    @(negedge CLK);
    #30.0 n_before = n_rise;
    PD = 1'b1;
    #(0.3 * T_CLK) PD = 1'b0;
    #30.0 check(n_rise == n_before, "a CLK edge came while CLK was stopped");
    clk_run = 1;
    expect_rise("CLK resumed after a PD pulse during the count with CLK stopped");

    // DR10: COUNT = 0 and COUNT = 255, READY at its exact edge, then held (no wrap)
    count_case(8'd0, 5500, 300, "COUNT = 0");
    count_case(8'd255, 2500, 600, "COUNT = 255");
    count_case(COUNT[7:0], 7500, 600, "the bench's COUNT, long");

    // POR pulsed with PD low and READY high, a long one and a 0.3-period one
    at_phase(1, 3500);
    POR = 1'b1;
    expect_fall("POR pulse with PD low");
    at_phase(4, 2200);
    POR = 1'b0;
    expect_rise("POR pulse with PD low");
    at_phase(1, 6600);
    POR = 1'b1;
    #(0.3 * T_CLK) POR = 1'b0;
    expect_rise("0.3-period POR pulse with PD low");

    // SEEDED RANDOM SEQUENCE: N_RANDOM toggles of PD, random lengths and phases; the first three
    // quarters at the bench's COUNT, the rest with a random COUNT set while PD is high. The
    // reference and wake models judge it (model_checks).
    at_phase(1, 5200);
    PD = 1'b1;
    n_ready_cases = n_ready;
    for (i = 0; i < N_RANDOM; i += 2) begin
      if (i >= 3 * N_RANDOM / 4) count_in = 8'(rnd(0, 255));
      // PD high: a pulse shorter than a period, a few periods, or many
      case (rnd(0, 2))
        0: d = rnd(50, T_PS - 50);
        1: d = rnd(1, 3) * T_PS + rnd(0, T_PS - 1);
        default: d = rnd(3, 40) * T_PS + rnd(0, T_PS - 1);
      endcase
      wait_ps(off_edge(d));
      PD = 1'b0;
      // PD low: cut short, near the rise, or held long (past a counter wrap now and then)
      n_low = int'(count_in) + 3;
      case (rnd(0, 3))
        0: d = rnd(0, n_low - 1) * T_PS + rnd(0, T_PS - 1);
        1, 2: d = rnd(n_low - 2, n_low + 2) * T_PS + rnd(0, T_PS - 1);
        default: d = rnd(n_low, n_low + 300) * T_PS + rnd(0, T_PS - 1);
      endcase
      if (d < 50) d = 50;
      wait_ps(off_edge(d));
      PD = 1'b1;
    end
    at_phase(3, 5000);

    // END
    $display("random sequence: %0d PD toggles, seed %0d, READY rose %0d times in it",
             N_RANDOM, SEED, n_ready - n_ready_cases);
    $display("READY rose %0d times; shortest release to READY with the wake model checked: %0.3f ns (T_WAKE %0.1f ns)",
             n_ready, t_shortest, T_WAKE);
    $display("reset test: %0d samples of READY from the first POR assertion", reset_samples);
    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("END tb_gl_seq");
    $finish;
  end

endmodule

// gl_seq_reset_test: from the first POR assertion on, samples READY at every CLK edge and every
// STEP and counts the samples that are unknown (x or z). The first sample is STEP after POR rose,
// once the asynchronous reset has acted; the first 20 unknown samples print a line each.
module gl_seq_reset_test #(
    parameter real STEP = 0.25  // ns
) (
    input  wire CLK,
    input  wire POR,
    input  wire READY,
    output int  unknown_outputs,
    output int  samples
);

  bit armed = 0;

  initial begin
    unknown_outputs = 0;
    samples = 0;
  end

  task automatic sample(input string at);
    samples++;
    if (READY === 1'bx || READY === 1'bz) begin
      unknown_outputs++;
      if (unknown_outputs <= 20) $display("UNKNOWN at %0.3f ns: READY = %b, %s", $realtime, READY, at);
    end
  endtask

  initial begin
    @(posedge POR);
    armed = 1;
    forever begin
      #(STEP);
      sample("fine step");
    end
  end

  always @(CLK) if (armed) sample("CLK edge");

endmodule

`default_nettype wire
