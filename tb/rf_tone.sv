`timescale 1ns/1ps
// the bench's RF tone as a complex envelope about the LO (phasors refer to cos): the stack deck's
// source, EMF sin(2 pi (f_LO + f_hz) t), of incident amplitude amp (EMF/2, V peak), so its
// envelope is amp e^(j (2 pi f_hz t - pi/2)) with t from run's rising edge (the deck's t = 0);
// 0 while run is low; updated every STEP_NS
module rf_tone #(parameter real STEP_NS = 0.1) (
    input  wire run,
    input  real amp,
    input  real f_hz,
    output real a_re,
    output real a_im
);
    real t0, w;
    initial begin
        a_re = 0.0;
        a_im = 0.0;
        t0 = 0.0;
    end
    always @(posedge run) t0 = $realtime;
    always #(STEP_NS) begin
        if (run) begin
            w = 2.0 * 3.14159265358979 * f_hz * ($realtime - t0) * 1e-9 - 0.5 * 3.14159265358979;
            a_re = amp * $cos(w);
            a_im = amp * $sin(w);
        end else begin
            a_re = 0.0;
            a_im = 0.0;
        end
    end
endmodule
