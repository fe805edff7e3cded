`timescale 1ns/1ps

module sar_tb;

  localparam real CLK_NS  = 100.0;   // 10 MHz engine clock
  localparam int  SETTLE  = 8;
  localparam real TARGET  = 20.0;    // dB
  localparam int  TIMEOUT = 600;     // clocks for one search; a slow tester needs about 150

  // engine
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       cmp_valid = 1'b0;
  logic       cmp = 1'b0;
  logic [3:0] code;
  logic       req, busy, done;

  trim_sar #(.SETTLE(SETTLE)) dut (.*);

  always #(CLK_NS / 2) clk = ~clk;

  // model, tone and gain fit; the engine drives the code once the gains are known
  reg         run = 1'b0;
  reg         cal = 1'b1;
  reg  [3:0]  cal_code = 4'd8;
  wire [3:0]  model_code = cal ? cal_code : code;
  real        amp = 1e-3;            // incident wave, -50 dBm available
  real        f_if = 2e6;
  real        a_re, a_im, out_i, out_q, if_i, if_q, gain_db, gain_i_db, gain_q_db;
  wire        g_valid;

  jamix_rx_model model (.code(model_code), .run(run), .a_re(a_re), .a_im(a_im),
                        .out_i(out_i), .out_q(out_q), .if_i(if_i), .if_q(if_q));
  rf_tone tone (.run(run), .amp(amp), .f_hz(f_if), .a_re(a_re), .a_im(a_im));
  gain_meter meter (.run(run), .amp(amp), .out_i(out_i), .out_q(out_q), .gain_db(gain_db),
                    .gain_i_db(gain_i_db), .gain_q_db(gain_q_db), .valid(g_valid));

  // one measurement from the t = 0 state; run rises midway between the model's 0.1 ns steps,
  // so that every measurement at a code gives the same gain
  task automatic measure(output real g);
    real t, d;
    run = 1'b0;
    t = $realtime;
    d = $ceil(t * 10.0) / 10.0 + 1.05 - t;
    #(d) run = 1'b1;
    @(posedge g_valid);
    g = gain_db;
    run = 1'b0;
  endtask

  // the right code: successive approximation over the model's gains at all 16 codes
  real        gains [0:15];
  logic [3:0] exp_trial [0:3];
  logic       exp_ans [0:3];
  logic [3:0] exp_code;

  task automatic expect_search;
    logic [3:0] c, t;
    c = 4'b0000;
    for (int b = 3; b >= 0; b--) begin
      t = c | (4'b0001 << b);
      exp_trial[3 - b] = t;
      exp_ans[3 - b] = gains[t] > TARGET;
      if (exp_ans[3 - b]) c = t;
    end
    exp_code = c;
  endtask

  // failures
  int    failures = 0;
  string case_name = "calibration";

  task automatic fail(input string what);
    failures++;
    $display("FAIL %s: %s", case_name, what);
  endtask

  // tester: measures at the code that req shows, answers cmp = gain above 20 dB
  int   t_hold = 0;      // clocks cmp_valid is held; 0: until req falls
  int   t_tail = 0;      // clocks cmp_valid stays after req falls (slow tester)
  int   t_delay = 0;     // clocks more before answering (slow measurement)
  bit   t_double = 1'b0; // a second pulse after the answer
  bit   t_on = 1'b1;
  bit   t_busy = 1'b0;
  bit   t_answered = 1'b0;
  logic t_ans;

  always begin
    real g;
    wait (t_on && req === 1'b1);
    t_busy = 1'b1;
    t_answered = 1'b0;
    measure(g);
    t_ans = g > TARGET;
    #(t_delay * CLK_NS);
    cmp = t_ans;
    #3 cmp_valid = 1'b1;
    t_answered = 1'b1;
    if (t_hold > 0) #(t_hold * CLK_NS);
    else begin
      wait (req !== 1'b1);
      #(t_tail * CLK_NS + 17);
    end
    cmp_valid = 1'b0;
    if (t_double) begin
      #(2 * CLK_NS) cmp_valid = 1'b1;
      #(CLK_NS) cmp_valid = 1'b0;
    end
    // cmp outside cmp_valid: the wrong answer
    #(CLK_NS / 3) cmp = ~t_ans;
    wait (req !== 1'b1);
    t_busy = 1'b0;
  end

  // monitors: trial codes at each req, and the handshake's rules
  logic [3:0] log_code [0:31];
  int         n_req = 0;
  int         n_done = 0;
  bit         watch = 1'b0;
  logic       p_req = 1'b0, p_done = 1'b0;
  logic [3:0] p_code = 4'd8;
  logic [1:0] vs = 2'b00;    // cmp_valid as the engine sees it, through two stages
  logic       p_vs = 1'b0;

  always @(posedge clk) vs <= {vs[0], cmp_valid};

  // the code changes only with the handshake closed, or in the decided bit as req falls
  always @(posedge clk) begin
    #1;
    if (watch) begin
      if (req === 1'b1 && p_req !== 1'b1) begin
        if (n_req < 32) log_code[n_req] = code;
        n_req++;
        if (cmp_valid !== 1'b0 || p_vs !== 1'b0)
          fail($sformatf("req rose at %b while cmp_valid was high", code));
      end
      if (req !== 1'b1 && p_req === 1'b1 && p_vs !== 1'b1)
        fail($sformatf("req fell at %b with no answer", p_code));
      if (code !== p_code) begin
        if (p_req === 1'b1 && req !== 1'b1 && p_vs === 1'b1) begin
          if (((code ^ p_code) & ((code ^ p_code) - 4'd1)) != 4'd0)
            fail($sformatf("the decision moved the code from %b to %b", p_code, code));
        end else if (p_req === 1'b1 || req === 1'b1 || p_vs !== 1'b0)
          fail($sformatf("code moved from %b to %b with the handshake open", p_code, code));
      end
      if (done === 1'b1 && p_done !== 1'b1) n_done++;
      if (req === 1'b1 && busy !== 1'b1) fail("req high while busy was low");
      if (done === 1'b1 && (busy !== 1'b0 || req !== 1'b0)) fail("done high with busy or req");
    end
    p_req = req;
    p_done = done;
    p_code = code;
    p_vs = vs[1];
  end

  int t_hold_list [3] = '{1, 2, 5};

  task automatic clocks(input int n);
    repeat (n) @(posedge clk);
    #23;
  endtask

  task automatic clear_log;
    n_req = 0;
    n_done = 0;
  endtask

  // a fresh engine and an idle tester for each case
  task automatic begin_case(input string name);
    case_name = name;
    watch = 1'b0;
    t_on = 1'b1;
    start = 1'b0;
    rst_n = 1'b0;
    wait (t_busy == 1'b0);
    cmp_valid = 1'b0;
    cmp = 1'b0;
    t_hold = 0;
    t_tail = 0;
    t_delay = 0;
    t_double = 1'b0;
    clocks(3);
    rst_n = 1'b1;
    clocks(3);
    clear_log();
    watch = 1'b1;
  endtask

  task automatic pulse_start;
    start = 1'b1;
    clocks(3);
    start = 1'b0;
  endtask

  task automatic wait_done(output bit ok);
    ok = 1'b0;
    for (int i = 0; i < TIMEOUT && !ok; i++) begin
      clocks(1);
      ok = (done === 1'b1);
    end
    if (!ok) fail($sformatf("no done within %0d clocks (code %b, req %b, busy %b)",
                            TIMEOUT, code, req, busy));
  endtask

  // the search since the last clear_log: right code, four trials in order, held after done
  task automatic check_search;
    bit ok;
    logic [3:0] held;
    wait_done(ok);
    if (!ok) return;
    if (code !== exp_code)
      fail($sformatf("ended at %b, the right code is %b", code, exp_code));
    if (n_req != 4) fail($sformatf("%0d trials, not 4", n_req));
    for (int k = 0; k < 4 && k < n_req; k++)
      if (log_code[k] !== exp_trial[k])
        fail($sformatf("trial %0d at %b, not %b", k, log_code[k], exp_trial[k]));
    if (n_done != 1) fail($sformatf("done rose %0d times", n_done));
    held = code;
    clocks(40);
    if (code !== held) fail($sformatf("code moved from %b to %b after done", held, code));
    if (done !== 1'b1 || busy !== 1'b0 || req !== 1'b0)
      fail($sformatf("40 clocks after done: done %b, busy %b, req %b", done, busy, req));
    if (n_req != 4) fail($sformatf("%0d trials after done", n_req - 4));
  endtask

  // the trial whose answer differs from the MSB's (else the last): a stale answer there is wrong
  // for 1000b
  function automatic int stale_trial;
    for (int k = 1; k < 4; k++) if (exp_ans[k] != exp_ans[0]) return k;
    return 3;
  endfunction

  task automatic wait_req(input int k, output bit ok);
    ok = 1'b0;
    for (int i = 0; i < TIMEOUT && !ok; i++) begin
      clocks(1);
      ok = (n_req == k + 1 && req === 1'b1);
    end
    if (!ok) fail($sformatf("no req for trial %0d", k));
  endtask

  initial begin
    string path;
    bit ok;
    int k;
    if (!$value$plusargs("jamix_params=%s", path)) path = "?";

    // the model's gain at every code, before the engine drives it
    for (int c = 0; c < 16; c++) begin
      cal_code = c;
      measure(gains[c]);
    end
    cal = 1'b0;
    expect_search();
    $write("sar_tb: %0s: gains (dB) at codes 0 to 15:", path);
    for (int c = 0; c < 16; c++) $write(" %.3f", gains[c]);
    $display("");
    $display("sar_tb: %0s: right code %0d (%.3f dB), trials %b %b %b %b", path, exp_code,
             gains[exp_code], exp_trial[0], exp_trial[1], exp_trial[2], exp_trial[3]);
    $display("right_code %0d", exp_code);

    // prompt tester
    begin_case("prompt tester");
    pulse_start();
    check_search();

    // cmp_valid held 1, 2 and 5 clocks
    foreach (t_hold_list[i]) begin
      begin_case($sformatf("cmp_valid held %0d clocks", t_hold_list[i]));
      t_hold = t_hold_list[i];
      pulse_start();
      check_search();
    end

    // a doubled pulse for each answer
    begin_case("doubled pulse");
    t_hold = 1;
    t_double = 1'b1;
    pulse_start();
    check_search();

    // start held through the search and long after it
    begin_case("start held");
    start = 1'b1;
    check_search();
    clocks(100);
    if (n_req != 4 || done !== 1'b1) fail($sformatf("start held: %0d trials, done %b", n_req, done));
    start = 1'b0;

    // start high through reset release is no edge: no search until it rises again
    begin_case("start high at reset release");
    rst_n = 1'b0;
    start = 1'b1;
    clocks(3);
    #11 rst_n = 1'b1;
    clocks(30);
    if (n_req != 0 || busy !== 1'b0)
      fail($sformatf("a search began without a start edge: %0d trials, busy %b", n_req, busy));
    start = 1'b0;
    clocks(3);
    pulse_start();
    check_search();

    // start while busy: a restart between trials, in the second trial's settle
    begin_case("start while busy");
    pulse_start();
    wait_req(1, ok);
    if (ok) begin
      wait (req !== 1'b1);
      clocks(1);
      clear_log();
      pulse_start();
      check_search();
    end

    // a late pulse after a restart: an old answer arrives in the settle of 1000b, req low
    begin_case("late pulse after a restart");
    pulse_start();
    wait_req(1, ok);
    if (ok) begin
      wait (req !== 1'b1);
      clocks(1);
      clear_log();
      start = 1'b1;
      clocks(4);
      cmp = ~exp_ans[0];
      #5 cmp_valid = 1'b1;
      clocks(1);
      cmp_valid = 1'b0;
      start = 1'b0;
      check_search();
    end

    // a late answer that rises in the settle of 1000b and stays past its end
    begin_case("late answer held past the settle of 1000b");
    pulse_start();
    wait_req(1, ok);
    if (ok) begin
      wait (req !== 1'b1);
      clocks(1);
      clear_log();
      pulse_start();
      cmp = ~exp_ans[0];
      #5 cmp_valid = 1'b1;
      clocks(15);
      if (n_req != 0) fail("req raised while the late answer was high");
      cmp_valid = 1'b0;
      check_search();
    end

    // cmp_valid high through reset and at its release, a stale cmp with it
    begin_case("cmp_valid during and at reset release");
    t_on = 1'b0;
    watch = 1'b0;
    rst_n = 1'b0;
    cmp = ~exp_ans[0];
    cmp_valid = 1'b1;
    clocks(5);
    #11 rst_n = 1'b1;
    watch = 1'b1;
    clocks(10);
    if (code !== 4'b1000 || req !== 1'b0 || busy !== 1'b0 || done !== 1'b0)
      fail($sformatf("after release: code %b, req %b, busy %b, done %b", code, req, busy, done));
    // a start while the stale cmp_valid is still high: no req until it falls
    pulse_start();
    clocks(20);
    if (n_req != 0) fail("req raised while the stale cmp_valid was high");
    cmp_valid = 1'b0;
    t_on = 1'b1;
    check_search();

    // a lone pulse at reset release, and no start: the engine stays idle
    begin_case("cmp_valid pulse at reset release, no start");
    rst_n = 1'b0;
    cmp = 1'b0;
    clocks(2);
    cmp_valid = 1'b1;
    #40 rst_n = 1'b1;
    clocks(1);
    cmp_valid = 1'b0;
    clocks(30);
    if (code !== 4'b1000 || req !== 1'b0 || busy !== 1'b0 || done !== 1'b0 || n_req != 0)
      fail($sformatf("idle after release: code %b, req %b, busy %b, done %b, %0d trials",
                     code, req, busy, done, n_req));

    // second review, case 2: a slow tester holds cmp_valid across a restart
    k = stale_trial();
    begin_case($sformatf("slow tester across a restart (trial %0d answered %b)", k, exp_ans[k]));
    t_tail = 30;
    t_delay = 20;
    pulse_start();
    wait_req(k, ok);
    if (ok) begin
      wait (req !== 1'b1);
      clocks(2);
      if (cmp_valid !== 1'b1) fail("the slow tester had dropped cmp_valid before the restart");
      clear_log();
      pulse_start();
      check_search();
    end

    // second review, case 2: a start edge while req is high
    begin_case($sformatf("start edge while req is high (trial %0d answered %b)", k, exp_ans[k]));
    pulse_start();
    wait_req(k, ok);
    if (ok) begin
      clocks(2);
      clear_log();
      pulse_start();
      if (t_answered) fail("the tester had answered before the restart");
      check_search();
    end

    // the same with a slow tester
    begin_case($sformatf("start edge while req is high, slow tester (trial %0d)", k));
    t_tail = 30;
    t_delay = 20;
    pulse_start();
    wait_req(k, ok);
    if (ok) begin
      clocks(2);
      clear_log();
      pulse_start();
      check_search();
    end

    // a second search after done, from 1000b again
    begin_case("two searches");
    pulse_start();
    check_search();
    clear_log();
    pulse_start();
    check_search();

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
