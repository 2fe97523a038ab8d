// Self-checking bench of the trim search (begzeta_search) around a model of the stage.
//
// The stage model: the comparator fires once per LO cycle (LO = 16 x clk, phase-locked) and its
// latch holds cmp = 1 when the drain at turn-on is below the threshold, i.e. when code <= K, K set
// per case (K = -1: no code is below, the search must end at 0; K = 15: every code is). For
// SETTLE_LO LO cycles after each change of code the stage has not settled and the model's cmp is
// x, so a decision taken on an unsettled cmp shows up as a wrong or unknown code.
//
// Cases: every K from -1 to 15 (result, trial codes in order, time budget, done); a start held
// high for a whole burst (no second search); start pulses two clk cycles long rising 1 ps before,
// exactly at and 1 ps after a clk edge, each followed by a second pulse with another K; force mode
// over all 16 codes and back (the code moves only at the clk edge after force_code); reset values, and an asynchronous reset in the middle of a search.
// Closes with the line "N passed, M failed".
`timescale 1ns/1ps

module tb_search;

  // clk = LO/16; a 410 ps LO (2.439 GHz) keeps every edge on the 1 ps grid
  localparam int T_LO_PS   = 410;
  localparam int T_CLK_PS  = 16 * T_LO_PS;
  localparam int SETTLE_LO = 120;  // the model stage's settling time, LO cycles
  localparam int BUDGET_LO = 700;  // the whole search, start rising to done rising

  logic       clk = 1'b0;
  logic       lo = 1'b0;
  logic       rst_n;  // x until the bench drives it low at time 0: a falling edge, as at power-up
  logic       start = 1'b0;
  logic       force_en = 1'b0;
  logic [3:0] force_code = 4'd0;
  logic [3:0] code_prev;   // the code before a force step
  logic       cmp = 1'bx;
  wire  [3:0] code;
  wire        done;

  begzeta_search dut (
      .clk(clk), .rst_n(rst_n), .start(start), .cmp(cmp), .force_en(force_en),
      .force_code(force_code), .code(code), .done(done)
  );

  always #(T_CLK_PS / 2 * 1ps) clk = ~clk;

  // the LO, its rising edge (the comparator's decision) 100 ps off the clk edges' phase
  initial begin
    #(100ps);
    forever #(T_LO_PS / 2 * 1ps) lo = ~lo;
  end

  // the stage model
  int         K = -1;
  int         stable = 0;
  logic [3:0] code_last = 4'd0;
  always @(posedge lo) begin
    if (code !== code_last) begin
      stable = 0;
      code_last = code;
    end else if (stable < 1000000) begin
      stable = stable + 1;
    end
    cmp <= (stable >= SETTLE_LO) ? ((int'(code) <= K) ? 1'b1 : 1'b0) : 1'bx;
  end

  // bookkeeping
  int      passed = 0;
  int      failed = 0;
  realtime longest = 0;  // the longest search seen, start rising to done rising

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL at %t: %s", $realtime, what);
    end
  endtask

  // the codes that the search shows, recorded while `recording` is set: their count and a text
  bit    recording = 0;
  int    seen = 0;
  string seen_text = "";
  always @(code)
    if (recording) begin
      seen_text = {seen_text, (seen > 0) ? " " : "", $sformatf("%b", code)};
      seen++;
    end

  task automatic clear_seen();
    seen = 0;
    seen_text = "";
  endtask

  // done must rise once per search: count its rising edges
  int done_rises = 0;
  always @(posedge done) done_rises++;

  function automatic int expected_code(input int k);
    return k < 0 ? 0 : (k > 15 ? 15 : k);
  endfunction

  // the successive-approximation trajectory: trial codes i = 0..3 (bit 3 first), then the result (i = 4)
  function automatic logic [3:0] trial_code(input int k, input int i);
    logic [3:0] c;
    c = 4'b1000;
    for (int b = 3; b > 3 - i; b--) begin
      if (!(int'(c) <= k)) c[b] = 1'b0;
      if (b > 0) c[b-1] = 1'b1;
    end
    return c;
  endfunction

  task automatic do_reset();
    rst_n = 1'b0;
    start = 1'b0;
    force_en = 1'b0;
    #(3 * T_CLK_PS * 1ps);
    rst_n = 1'b1;
    #(3 * T_CLK_PS * 1ps);
  endtask

  // waits for done to rise, with a watchdog; t_done is the time of the rise, or -1
  task automatic wait_done(output realtime t_done);
    t_done = -1;
    fork
      begin
        @(posedge done);
        t_done = $realtime;
      end
      #(80 * T_CLK_PS * 1ps);
    join_any
    disable fork;
  endtask

  // one search with the stage at threshold k; start rose at t_start, when code was code_before
  task automatic run_search(input int k, input string name, input realtime t_start,
                            input logic [3:0] code_before);
    realtime    t_done;
    string      want;
    logic [3:0] prev;
    int         rises;
    rises = done_rises;
    wait_done(t_done);
    check(t_done >= 0, $sformatf("%s: done never rose", name));
    if (t_done < 0) return;
    #(1ps);  // the code events of done's time step
    if (t_done - t_start > longest) longest = t_done - t_start;
    check((t_done - t_start) < BUDGET_LO * T_LO_PS * 1ps,
          $sformatf("%s: search took %0.1f LO cycles, budget %0d", name,
                    (t_done - t_start) / (T_LO_PS * 1ps), BUDGET_LO));
    check(code === 4'(expected_code(k)),
          $sformatf("%s: code %b, expected %0d", name, code, expected_code(k)));
    // the code events: each trial code and the result, less those equal to the code before them
    prev = code_before;
    want = "";
    for (int i = 0; i < 5; i++) begin
      if (trial_code(k, i) !== prev)
        want = {want, (want.len() > 0) ? " " : "", $sformatf("%b", trial_code(k, i))};
      prev = trial_code(k, i);
    end
    check(seen_text == want, $sformatf("%s: code events %s, expected %s", name, seen_text, want));
    check(done_rises == rises + 1, $sformatf("%s: done rose %0d times", name, done_rises - rises));
  endtask

  initial begin
    realtime    t0;
    logic [3:0] prior;

    $timeformat(-12, 0, " ps", 0);
    rst_n = 1'b0;

    // reset values
    #(1ps);
    check(code === 4'd0 && done === 1'b0, $sformatf("in reset: code %b done %b", code, done));
    do_reset();
    check(code === 4'd0 && done === 1'b0, $sformatf("after reset: code %b done %b", code, done));

    // every threshold, start held high to the end of the burst
    for (int k = -1; k <= 15; k++) begin
      K = k;
      do_reset();
      @(posedge clk);
      #(1000ps);
      clear_seen();
      recording = 1;
      start = 1'b1;
      t0 = $realtime;
      prior = code;
      // early in the search: the first trial is on and done is low
      fork
        begin
          #(5 * T_CLK_PS * 1ps);
          check(done === 1'b0 && code === 4'b1000,
                $sformatf("K=%0d: early in the search, done %b code %b", k, done, code));
        end
      join_none
      run_search(k, $sformatf("K=%0d", k), t0, prior);
      recording = 0;
      // start stays high for a long burst: no second search, code and done hold
      begin
        logic [3:0] held;
        int         rises;
        held = code;
        rises = done_rises;
        clear_seen();
        recording = 1;
        #(200 * T_CLK_PS * 1ps);
        recording = 0;
        check(code === held && done === 1'b1 && seen == 0 && done_rises == rises,
              $sformatf("K=%0d: start held high re-triggered (code %b, %0d code events)", k, code,
                        seen));
      end
      start = 1'b0;
    end

    // start pulses of two clk cycles, near clk edges
    for (int phase = 0; phase < 3; phase++) begin
      string name;
      K = 5 + 3 * phase;
      do_reset();
      @(posedge clk);
      case (phase)
        0: begin
          #(T_CLK_PS * 1ps - 1ps);
          name = "pulse 1 ps before a clk edge";
        end
        1: name = "pulse at a clk edge";
        default: begin
          #(1ps);
          name = "pulse 1 ps after a clk edge";
        end
      endcase
      clear_seen();
      recording = 1;
      start = 1'b1;
      t0 = $realtime;
      prior = code;
      #(2 * T_CLK_PS * 1ps);
      start = 1'b0;
      run_search(K, name, t0, prior);
      recording = 0;
      // a second pulse with another threshold: a new search from the top bit
      K = 12 - 5 * phase;
      #(10 * T_CLK_PS * 1ps);
      clear_seen();
      recording = 1;
      start = 1'b1;
      t0 = $realtime;
      prior = code;
      #(2 * T_CLK_PS * 1ps + 3ps);
      start = 1'b0;
      fork
        begin
          #(3 * T_CLK_PS * 1ps);
          check(done === 1'b0, $sformatf("%s, second pulse: done high during the search", name));
        end
      join_none
      run_search(K, {name, ", second pulse"}, t0, prior);
      recording = 0;
    end

    // force mode: force_code on code from the next clk edge, then back to the search's code
    K = 6;
    do_reset();
    start = 1'b1;
    begin
      realtime t_done;
      wait_done(t_done);
    end
    check(code === 4'd6, $sformatf("before force: code %b", code));
    #(T_CLK_PS * 1ps / 3);  // away from a clk edge
    force_en = 1'b1;
    for (int c = 0; c < 16; c++) begin
      code_prev = code;
      force_code = 4'(c);
      #(1ps);
      check(c == 0 || code === code_prev,
            $sformatf("force %0d: code %b moved before a clk edge (was %b)", c, code, code_prev));
      @(posedge clk);
      #(1ps);
      check(code === 4'(c), $sformatf("force %0d: code %b after the clk edge", c, code));
      #(3 * T_CLK_PS * 1ps);
      check(code === 4'(c) && done === 1'b1,
            $sformatf("force %0d held: code %b done %b", c, code, done));
    end
    force_en = 1'b0;
    @(posedge clk);
    #(1ps);
    check(code === 4'd6, $sformatf("force released: code %b, expected the search's 6", code));
    start = 1'b0;

    // force mode with no search since reset: code 0 underneath
    do_reset();
    force_en = 1'b1;
    force_code = 4'd11;
    @(posedge clk);
    #(1ps);
    check(code === 4'd11 && done === 1'b0,
          $sformatf("force after reset: code %b done %b", code, done));
    force_en = 1'b0;
    @(posedge clk);
    #(1ps);
    check(code === 4'd0, $sformatf("force released after reset: code %b", code));

    // asynchronous reset in the middle of a search
    K = 15;
    do_reset();
    start = 1'b1;
    #(17 * T_CLK_PS * 1ps + 1234ps);  // between clk edges, in the second trial
    check(code !== 4'd0 && done === 1'b0, $sformatf("mid-search: code %b done %b", code, done));
    rst_n = 1'b0;
    #(1ps);
    check(code === 4'd0 && done === 1'b0,
          $sformatf("async reset mid-search: code %b done %b", code, done));
    #(4 * T_CLK_PS * 1ps);
    check(code === 4'd0 && done === 1'b0, $sformatf("held in reset: code %b done %b", code, done));
    start = 1'b0;
    rst_n = 1'b1;

    $display("longest search: %0.1f LO cycles (%0.1f clk cycles), budget %0d LO cycles",
             longest / (T_LO_PS * 1ps), longest / (T_CLK_PS * 1ps), BUDGET_LO);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
