`timescale 1ns/1ps
// the stack's gain measure on the model's outputs: least squares of a cos(w t) + b sin(w t) + c
// + d t at F_HZ over T0_NS to T1_NS after run's rising edge (the deck's t = 0), on each output,
// as analysis/gainfit.py does on the transistors' waveforms (the integral of the squared
// residual, here by the trapezoid rule on the model's uniform steps). gain = 20 log10(sqrt(a^2 +
// b^2)/amp), amp the incident wave (EMF/2); gain_db is the lesser of I and Q. valid rises at
// T1_NS and falls with run.
module gain_meter #(
    parameter real STEP_NS = 0.1,
    parameter real F_HZ = 2e6,
    parameter real T0_NS = 200.0,
    parameter real T1_NS = 600.0
) (
    input  wire run,
    input  real amp,
    input  real out_i,
    input  real out_q,
    output real gain_db,
    output real gain_i_db,
    output real gain_q_db,
    output reg  valid
);
    real t0, tr, w, wt;
    real ata [0:3][0:3];
    real aty [0:1][0:3];
    real phi [0:3];
    integer r, c, n;
    reg open;

    initial begin
        valid = 1'b0;
        open = 1'b0;
        gain_db = 0.0;
        gain_i_db = 0.0;
        gain_q_db = 0.0;
    end

    always @(posedge run) begin
        t0 = $realtime;
        valid = 1'b0;
        open = 1'b1;
        n = 0;
        for (r = 0; r < 4; r = r + 1) begin
            aty[0][r] = 0.0;
            aty[1][r] = 0.0;
            for (c = 0; c < 4; c = c + 1) ata[r][c] = 0.0;
        end
    end

    always @(negedge run) begin
        valid = 1'b0;
        open = 1'b0;
    end

    // accumulate over the window; the end samples weigh half (trapezoid)
    always #(STEP_NS) begin
        if (run && open) begin
            tr = $realtime - t0;
            if (tr >= T0_NS - 0.25 * STEP_NS && tr <= T1_NS + 0.25 * STEP_NS) begin
                wt = (tr < T0_NS + 0.25 * STEP_NS || tr > T1_NS - 0.25 * STEP_NS) ? 0.5 : 1.0;
                w = 2.0 * 3.14159265358979 * F_HZ * tr * 1e-9;
                phi[0] = $cos(w);
                phi[1] = $sin(w);
                phi[2] = 1.0;
                phi[3] = (tr - 0.5 * (T0_NS + T1_NS)) / (0.5 * (T1_NS - T0_NS));
                for (r = 0; r < 4; r = r + 1) begin
                    aty[0][r] = aty[0][r] + wt * phi[r] * out_i;
                    aty[1][r] = aty[1][r] + wt * phi[r] * out_q;
                    for (c = 0; c < 4; c = c + 1) ata[r][c] = ata[r][c] + wt * phi[r] * phi[c];
                end
                n = n + 1;
            end
            if (tr > T1_NS + 0.25 * STEP_NS) begin
                if (n < 8) begin
                    $display("gain_meter: error: only %0d samples in the window", n);
                    $fatal(1);
                end
                gain_i_db = 20.0 * $log10(amplitude(0) / amp);
                gain_q_db = 20.0 * $log10(amplitude(1) / amp);
                gain_db = gain_i_db < gain_q_db ? gain_i_db : gain_q_db;
                open = 1'b0;
                valid = 1'b1;
            end
        end
    end

    // sqrt(a^2 + b^2) of output k: the normal equations solved by Gaussian elimination
    function automatic real amplitude(input integer k);
        real m [0:3][0:4];
        real f, s;
        integer i, j, p;
        begin
            for (i = 0; i < 4; i = i + 1) begin
                for (j = 0; j < 4; j = j + 1) m[i][j] = ata[i][j];
                m[i][4] = aty[k][i];
            end
            for (p = 0; p < 4; p = p + 1)
                for (i = p + 1; i < 4; i = i + 1) begin
                    f = m[i][p] / m[p][p];
                    for (j = p; j < 5; j = j + 1) m[i][j] = m[i][j] - f * m[p][j];
                end
            for (i = 3; i >= 0; i = i - 1) begin
                s = m[i][4];
                for (j = i + 1; j < 4; j = j + 1) s = s - m[i][j] * m[j][4];
                m[i][4] = s / m[i][i];
            end
            amplitude = $sqrt(m[0][4] * m[0][4] + m[1][4] * m[1][4]);
        end
    endfunction
endmodule
