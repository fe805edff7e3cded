`timescale 1ns/1ps
// the trim engine on the model: trim_sar drives the model's code; a prompt tester answers each
// req by restarting the model at its t = 0 state, running the stack's 600 ns with the +2 MHz
// tone of amplitude +amp (the incident wave, EMF/2), and returning cmp = gain above 20 dB.
// Prints 'trial CODE GAIN CMP' for each answer and 'code CODE' when done rises.
module model_trim;
    localparam real STEP_NS = 0.1;
    localparam real TARGET_DB = 20.0;
    localparam integer MAX_CLOCKS = 2000;
    reg clk = 1'b0, rst_n = 1'b0, start = 1'b0, cmp_valid = 1'b0, cmp = 1'b0, run = 1'b0;
    wire [3:0] code;
    wire req, busy, done, valid;
    real amp, f_if, a_re, a_im, out_i, out_q, if_i, if_q, gain, gain_i, gain_q;
    integer clocks;

    trim_sar engine (.clk(clk), .rst_n(rst_n), .start(start), .cmp_valid(cmp_valid), .cmp(cmp),
                     .code(code), .req(req), .busy(busy), .done(done));
    jamix_rx_model #(.STEP_NS(STEP_NS)) dut (.code(code), .run(run), .a_re(a_re), .a_im(a_im), .out_i(out_i), .out_q(out_q),
                                             .if_i(if_i), .if_q(if_q));
    rf_tone #(.STEP_NS(STEP_NS)) tone (.run(run), .amp(amp), .f_hz(f_if), .a_re(a_re), .a_im(a_im));
    gain_meter #(.STEP_NS(STEP_NS)) meter (.run(run), .amp(amp), .out_i(out_i), .out_q(out_q),
                                           .gain_db(gain), .gain_i_db(gain_i), .gain_q_db(gain_q), .valid(valid));

    // 10 MHz
    always #50 clk = ~clk;

    // prompt tester
    always @(posedge req) begin
        run = 1'b0;
        // the deck's t = 0 midway between the model's steps, as in tb/model_run.sv
        #(3.5 * STEP_NS) run = 1'b1;
        @(posedge valid);
        @(negedge clk);
        cmp = gain > TARGET_DB;
        cmp_valid = 1'b1;
        $display("trial %0d %.6f %0d", code, gain, cmp);
        @(negedge req);
        @(negedge clk);
        cmp_valid = 1'b0;
    end

    always @(posedge clk) begin
        clocks = clocks + 1;
        if (clocks > MAX_CLOCKS) begin
            $display("model_trim: error: no done after %0d clocks", MAX_CLOCKS);
            $fatal(1);
        end
    end

    initial begin
        clocks = 0;
        f_if = 2e6;
        if (!$value$plusargs("amp=%f", amp)) begin
            $display("model_trim: error: no +amp given");
            $fatal(1);
        end
        #200 rst_n = 1'b1;
        #300 start = 1'b1;
        #500 start = 1'b0;
        @(posedge done);
        $display("code %0d", code);
        $finish;
    end
endmodule
