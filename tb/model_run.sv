`timescale 1ns/1ps
// runs the model for the model bench (analysis/model.py): at each code from +code_first to
// +code_last, from the stack's t = 0 state, for +t_end_ns with the tones +f1_hz/+amp1 and
// +f2_hz/+amp2 (amp: incident wave, V peak; amp2 0 for one tone), writing 'code t_ns out_i out_q
// if_i if_q' every +every steps into +out=FILE
module model_run;
    localparam real STEP_NS = 0.1;
    reg run = 1'b0;
    reg [3:0] code = 4'd8;
    real a1_re, a1_im, a2_re, a2_im, a_re, a_im, out_i, out_q, if_i, if_q;
    real f1, f2, amp1, amp2, t_end, t0;
    integer first, last, every, c, fd, n;
    reg [1023:0] path;

    jamix_rx_model #(.STEP_NS(STEP_NS)) dut (.code(code), .run(run), .a_re(a_re), .a_im(a_im), .out_i(out_i), .out_q(out_q),
                                                  .if_i(if_i), .if_q(if_q));
    rf_tone #(.STEP_NS(STEP_NS)) tone1 (.run(run), .amp(amp1), .f_hz(f1), .a_re(a1_re), .a_im(a1_im));
    rf_tone #(.STEP_NS(STEP_NS)) tone2 (.run(run), .amp(amp2), .f_hz(f2), .a_re(a2_re), .a_im(a2_im));

    always @* begin
        a_re = a1_re + a2_re;
        a_im = a1_im + a2_im;
    end

    initial begin
        if (!($value$plusargs("code_first=%d", first) && $value$plusargs("code_last=%d", last)
              && $value$plusargs("t_end_ns=%f", t_end) && $value$plusargs("f1_hz=%f", f1)
              && $value$plusargs("amp1=%f", amp1) && $value$plusargs("f2_hz=%f", f2)
              && $value$plusargs("amp2=%f", amp2) && $value$plusargs("every=%d", every)
              && $value$plusargs("out=%s", path))) begin
            $display("model_run: error: a plusarg is missing");
            $fatal(1);
        end
        fd = $fopen(path, "w");
        if (fd == 0) begin
            $display("model_run: error: can't write %0s", path);
            $fatal(1);
        end
        for (c = first; c <= last; c = c + 1) begin
            code = c;
            run = 1'b0;
            #(10 * STEP_NS);
            // the deck's t = 0 on a step of the model's clock
            #(STEP_NS / 2) run = 1'b1;
            t0 = $realtime;
            n = 0;
            while ($realtime - t0 < t_end + STEP_NS / 2) begin
                if (n % every == 0)
                    $fwrite(fd, "%0d %.4f %.9e %.9e %.9e %.9e\n", c, $realtime - t0, out_i, out_q, if_i, if_q);
                n = n + 1;
                #(STEP_NS);
            end
        end
        $fclose(fd);
        $display("model_run: done");
        $finish;
    end
endmodule
