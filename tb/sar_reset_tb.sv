`timescale 1ns/1ps

module sar_reset_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       start = 1'bx;
  logic       cmp_valid = 1'bx;
  logic       cmp = 1'bx;
  logic [3:0] code;
  logic       req, busy, done;

  trim_sar dut (.*);

  bit   clk_on = 1'b0;
  always #50 if (clk_on) clk = ~clk;

  int unknown = 0;

  task automatic check_known(input string at);
    if (^code === 1'bx) begin unknown++; $display("unknown: code = %b %s", code, at); end
    if (^req  === 1'bx) begin unknown++; $display("unknown: req = %b %s",  req,  at); end
    if (^busy === 1'bx) begin unknown++; $display("unknown: busy = %b %s", busy, at); end
    if (^done === 1'bx) begin unknown++; $display("unknown: done = %b %s", done, at); end
  endtask

  task automatic clocks(input int n);
    repeat (n) @(posedge clk);
    #7;
  endtask

  // answers each req with a pulse, x on cmp between answers
  always @(posedge req) begin
    #(230) cmp = 1'b1;
    cmp_valid = 1'b1;
    @(negedge req) #30 cmp_valid = 1'b0;
    cmp = 1'bx;
  end

  initial begin
    // x on the inputs and a running clock before any reset
    clk_on = 1'b1;
    #1000;

    // asynchronous reset with the clock stopped
    clk_on = 1'b0;
    #13 rst_n = 1'b0;
    #1 check_known("1 ns into reset, no clock");
    #100;
    clk_on = 1'b1;
    #413 check_known("in reset, clock running, inputs x");

    // release with a stale answer held across it
    cmp_valid = 1'b1;
    cmp = 1'b0;
    start = 1'b0;
    #137 rst_n = 1'b1;
    #1 check_known("1 ns after reset release");
    clocks(1); check_known("1 clock after reset release");
    clocks(3); check_known("4 clocks after reset release");
    cmp_valid = 1'b0;
    cmp = 1'bx;
    clocks(20); check_known("24 clocks after reset release");

    // one search: outputs stay known through it and after done
    start = 1'b1;
    clocks(3); check_known("3 clocks after start");
    start = 1'b0;
    fork
      begin wait (done === 1'b1); end
      begin clocks(400); end
    join_any
    disable fork;
    check_known("at the end of the search");
    if (done !== 1'b1) $display("the search after reset did not end in 400 clocks");
    clocks(10); check_known("10 clocks after the search");

    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
