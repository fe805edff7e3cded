`timescale 1ns/1ps
// jamix_rx real-number model: the complex envelope about the LO (I + jQ), one step every STEP_NS.
//   balun-LNA      d = g1 a + (3/4) g3 |a|^2 a                       (branch current difference)
//   mixer          x = c_m d (1 + mu u);  i_I = Re x,  i_Q = (1 + e) Im(x e^(-jt))   (plus i0, its own offset)
//   common mode    tau_2 dr/dt = -r + k_2 |a|^2;  u = r/g_cm     (the core's rectified current)
//   load           C dv/dt = -(g_L(code) + l_L u - j (g_c + l_c u)) v
//                           - (k_L + k_o - j (k_c + k_oc))(Re(v)^3 + j Im(v)^3) + i
//   outputs        out_i + j out_q = 2 v
// if_chain, on the load's outputs (out_i on the I rail, out_q on the Q rail):
//   coupling       each rail  H_c = s/(s + w_c)
//   if_biquad      each rail  H_b = (n2 s^2 + n1 s + n0)/(s^2 + (w_0/q) s + w_0^2), into its own output
//                  resistors (open-circuit voltage)
//   ppf            on the biquads' outputs b_i + j b_q  A(s) = k prod_n (s - z_n)/(s - p_n), n = 1..4: the biquads'
//                  output impedance into the filter's three stages, a complex-coefficient filter
//                  (its -IF side as the bench gives it)
//   if_buf         if_i = g_i Re(A (b_i + j b_q)),  if_q = g_q Im(A (b_i + j b_q))
// a is the incident wave at rf_in (EMF/2, V peak); v the pairs' differential-mode node voltage
// (half the pair's difference) and i the differential-mode current into them, as cp_ac reads
// them; g_L, g_c and C hold the load, the next stage and the core's own IF output admittance.
// u is the outputs' common mode less its rest, driven by the core's current r that the RF
// rectifies; tau_2 holds the rectifier's lag and the nodes' own pole C_cm/g_cm in one. u moves
// the core's transfer (mu) and the pole's conductances (l_L, l_c); k_o, k_oc are the core's own
// cubic in the pairs' voltage, k_L, k_c the load's.
// Parameters come at time 0 from the file named by +jamix_params=PATH, one 'name value' a line
// (SI units); a missing or unknown name stops the run. run low holds v at the stack's t = 0
// state (v0i + j v0q at the code) and the chain at rest on it (each coupling charged to its
// rail, nothing passed); run's rising edge is the stack's t = 0.
module jamix_rx_model #(parameter real STEP_NS = 0.1) (
    input  wire  [3:0] code,
    input  wire        run,
    input  real        a_re,
    input  real        a_im,
    output real        out_i,
    output real        out_q,
    output real        if_i,
    output real        if_q
);
    real g1_re, g1_im, g3_re, g3_im, cm_re, cm_im, e, t, i0_re, i0_im;
    real ko, koc, k2, tau2, gcm, mu_re, mu_im, lgl, lgc;
    real gl [0:15];
    real gc [0:15];
    real cl [0:15];
    real kl [0:15];
    real kc [0:15];
    real v0i [0:15];
    real v0q [0:15];

    real v_re, v_im;
    real p, d_re, d_im, x_re, x_im, i_re, i_im, c3_re, c3_im, f_re, f_im;
    real h, s_re, s_im, m, w_re, w_im, u_re, u_im, q_re, q_im;
    real r, u, b, y_re, y_im;
    integer k;

    // if_chain: per rail (0 I, 1 Q) the coupling's state xc, the biquad's complex state xb; the
    // filter's section states xf; each section's e^(p h) and (e^(p h) - 1)/p over a step
    real cc_wc [0:1];
    real bq_w0 [0:1];
    real bq_q [0:1];
    real bq_n0 [0:1];
    real bq_n1 [0:1];
    real bq_n2 [0:1];
    real buf_g [0:1];
    real pf_k_re, pf_k_im;
    real pf_p_re [1:4];
    real pf_p_im [1:4];
    real pf_z_re [1:4];
    real pf_z_im [1:4];
    real xc [0:1];
    real xb_re [0:1];
    real xb_im [0:1];
    real xf_re [1:4];
    real xf_im [1:4];
    real ec [0:1];
    real bp_re [0:1];
    real bp_im [0:1];
    real br_re [0:1];
    real br_im [0:1];
    real be_re [0:1];
    real be_im [0:1];
    real bf_re [0:1];
    real bf_im [0:1];
    real fe_re [1:4];
    real fe_im [1:4];
    real ff_re [1:4];
    real ff_im [1:4];
    real cu [0:1];
    real cy [0:1];
    real cb [0:1];
    real cw_re [0:4];
    real cw_im [0:4];
    real cd_re, cd_im, ca_re, ca_im;
    integer rl, n;

    initial begin
        read_params();
        r = 0.0;
        u = 0.0;
        v_re = v0i[code];
        v_im = v0q[code];
        out_i = 2.0 * v_re;
        out_q = 2.0 * v_im;
        chain_setup();
        chain_rest();
    end

    always #(STEP_NS) begin
        if (!run) begin
            v_re = v0i[code];
            v_im = v0q[code];
            r = 0.0;
            u = 0.0;
        end else begin
            k = code;
            h = STEP_NS * 1e-9;
            // balun-LNA: band-pass cubic
            p = a_re * a_re + a_im * a_im;
            // common mode: the rectified current's lag, on the nodes' conductance
            b = (tau2 > 0.0) ? $exp(-h / tau2) : 0.0;
            r = b * r + (1.0 - b) * k2 * p;
            u = r / gcm;
            d_re = g1_re * a_re - g1_im * a_im + 0.75 * p * (g3_re * a_re - g3_im * a_im);
            d_im = g1_re * a_im + g1_im * a_re + 0.75 * p * (g3_re * a_im + g3_im * a_re);
            // mixer and its I/Q errors, its transfer moved by the common mode
            y_re = cm_re * (1.0 + mu_re * u) - cm_im * mu_im * u;
            y_im = cm_im * (1.0 + mu_re * u) + cm_re * mu_im * u;
            x_re = y_re * d_re - y_im * d_im;
            x_im = y_re * d_im + y_im * d_re;
            i_re = x_re + i0_re;
            i_im = (1.0 + e) * (x_im * $cos(t) - x_re * $sin(t)) + i0_im;
            // load and core: the cubic of each pair and of the cross pairs, on the real node voltages
            c3_re = v_re * v_re * v_re;
            c3_im = v_im * v_im * v_im;
            f_re = i_re - ((kl[k] + ko) * c3_re + (kc[k] + koc) * c3_im);
            f_im = i_im - ((kl[k] + ko) * c3_im - (kc[k] + koc) * c3_re);
            // the complex pole s = -(g_L + l_L u - j (g_c + l_c u))/C, exact over a step for a
            // held drive: v' = v e^(s h) + (e^(s h) - 1)/s * f/C
            s_re = -(gl[k] + lgl * u) / cl[k];
            s_im = (gc[k] + lgc * u) / cl[k];
            m = $exp(s_re * h);
            w_re = m * $cos(s_im * h);
            w_im = m * $sin(s_im * h);
            u_re = ((w_re - 1.0) * s_re + w_im * s_im) / (s_re * s_re + s_im * s_im);
            u_im = (w_im * s_re - (w_re - 1.0) * s_im) / (s_re * s_re + s_im * s_im);
            q_re = w_re * v_re - w_im * v_im + (u_re * f_re - u_im * f_im) / cl[k];
            q_im = w_re * v_im + w_im * v_re + (u_re * f_im + u_im * f_re) / cl[k];
            v_re = q_re;
            v_im = q_im;
        end
        out_i = 2.0 * v_re;
        out_q = 2.0 * v_im;
        if (!run)
            chain_rest();
        else
            chain_step();
    end

    // if_chain: the outputs at this step from the states and the load's outputs u, then the states
    // over the step, each section driven by its input held (exact, as the load's pole)
    task automatic chain_step;
        begin
            cu[0] = out_i;
            cu[1] = out_q;
            for (rl = 0; rl < 2; rl = rl + 1) begin
                // coupling: x' = w_c (u - x), y = u - x
                cy[rl] = cu[rl] - xc[rl];
                // biquad: n2 y + 2 Re(x_b), x_b' = p x_b + r_b y (its pole pair p, p*)
                cb[rl] = bq_n2[rl] * cy[rl] + 2.0 * xb_re[rl];
            end
            // ppf: w_n = w_(n-1) + x_n, x_n' = p_n x_n + (p_n - z_n) w_(n-1); out k w_4
            cw_re[0] = cb[0];
            cw_im[0] = cb[1];
            for (n = 1; n <= 4; n = n + 1) begin
                cw_re[n] = cw_re[n - 1] + xf_re[n];
                cw_im[n] = cw_im[n - 1] + xf_im[n];
            end
            ca_re = pf_k_re * cw_re[4] - pf_k_im * cw_im[4];
            ca_im = pf_k_re * cw_im[4] + pf_k_im * cw_re[4];
            // buffers
            if_i = buf_g[0] * ca_re;
            if_q = buf_g[1] * ca_im;
            // the states over the step
            for (rl = 0; rl < 2; rl = rl + 1) begin
                xc[rl] = ec[rl] * xc[rl] + (1.0 - ec[rl]) * cu[rl];
                cd_re = be_re[rl] * xb_re[rl] - be_im[rl] * xb_im[rl] + bf_re[rl] * cy[rl];
                cd_im = be_re[rl] * xb_im[rl] + be_im[rl] * xb_re[rl] + bf_im[rl] * cy[rl];
                xb_re[rl] = cd_re;
                xb_im[rl] = cd_im;
            end
            for (n = 1; n <= 4; n = n + 1) begin
                cd_re = fe_re[n] * xf_re[n] - fe_im[n] * xf_im[n] + ff_re[n] * cw_re[n - 1] - ff_im[n] * cw_im[n - 1];
                cd_im = fe_re[n] * xf_im[n] + fe_im[n] * xf_re[n] + ff_re[n] * cw_im[n - 1] + ff_im[n] * cw_re[n - 1];
                xf_re[n] = cd_re;
                xf_im[n] = cd_im;
            end
        end
    endtask

    // if_chain at rest on the load's outputs: the coupling holds them, nothing passes
    task automatic chain_rest;
        begin
            xc[0] = out_i;
            xc[1] = out_q;
            for (rl = 0; rl < 2; rl = rl + 1) begin
                xb_re[rl] = 0.0;
                xb_im[rl] = 0.0;
            end
            for (n = 1; n <= 4; n = n + 1) begin
                xf_re[n] = 0.0;
                xf_im[n] = 0.0;
            end
            if_i = 0.0;
            if_q = 0.0;
        end
    endtask

    // if_chain's step constants: e^(p h) and (e^(p h) - 1)/p of each section, with its drive's
    // weight folded in (the biquad's residue r_b, the filter's p_n - z_n)
    task automatic chain_setup;
        real h, a1, a0, im, m, w_re, w_im, u_re, u_im, d, g_re, g_im;
        begin
            h = STEP_NS * 1e-9;
            for (rl = 0; rl < 2; rl = rl + 1) begin
                if (!(cc_wc[rl] > 0.0 && bq_w0[rl] > 0.0 && bq_q[rl] > 0.5)) begin
                    $display("model: error: the chain's rail %0d needs w_c > 0, w_0 > 0 and q > 0.5", rl);
                    $fatal(1);
                end
                ec[rl] = $exp(-cc_wc[rl] * h);
                // the pole pair of s^2 + (w_0/q) s + w_0^2, and the residue at p of
                // ((n1 - n2 a1) s + (n0 - n2 a0))/(s^2 + a1 s + a0)
                a1 = bq_w0[rl] / bq_q[rl];
                a0 = bq_w0[rl] * bq_w0[rl];
                im = $sqrt(a0 - 0.25 * a1 * a1);
                bp_re[rl] = -0.5 * a1;
                bp_im[rl] = im;
                br_re[rl] = (bq_n1[rl] - bq_n2[rl] * a1) / 2.0;
                br_im[rl] = -((bq_n1[rl] - bq_n2[rl] * a1) * bp_re[rl] + (bq_n0[rl] - bq_n2[rl] * a0)) / (2.0 * im);
                m = $exp(bp_re[rl] * h);
                be_re[rl] = m * $cos(bp_im[rl] * h);
                be_im[rl] = m * $sin(bp_im[rl] * h);
                d = bp_re[rl] * bp_re[rl] + bp_im[rl] * bp_im[rl];
                u_re = ((be_re[rl] - 1.0) * bp_re[rl] + be_im[rl] * bp_im[rl]) / d;
                u_im = (be_im[rl] * bp_re[rl] - (be_re[rl] - 1.0) * bp_im[rl]) / d;
                bf_re[rl] = u_re * br_re[rl] - u_im * br_im[rl];
                bf_im[rl] = u_re * br_im[rl] + u_im * br_re[rl];
            end
            for (n = 1; n <= 4; n = n + 1) begin
                if (!(pf_p_re[n] < 0.0)) begin
                    $display("model: error: the filter's pole %0d is not in the left half-plane", n);
                    $fatal(1);
                end
                m = $exp(pf_p_re[n] * h);
                w_re = m * $cos(pf_p_im[n] * h);
                w_im = m * $sin(pf_p_im[n] * h);
                fe_re[n] = w_re;
                fe_im[n] = w_im;
                d = pf_p_re[n] * pf_p_re[n] + pf_p_im[n] * pf_p_im[n];
                u_re = ((w_re - 1.0) * pf_p_re[n] + w_im * pf_p_im[n]) / d;
                u_im = (w_im * pf_p_re[n] - (w_re - 1.0) * pf_p_im[n]) / d;
                g_re = pf_p_re[n] - pf_z_re[n];
                g_im = pf_p_im[n] - pf_z_im[n];
                ff_re[n] = u_re * g_re - u_im * g_im;
                ff_im[n] = u_re * g_im + u_im * g_re;
            end
        end
    endtask

    // the parameter file: every name exactly once; lines that start with # are comments
    task automatic read_params;
        integer fd, n, c, slot;
        reg [1023:0] path;
        reg [8*256-1:0] line;
        reg [8*24-1:0] name, key;
        real value;
        reg [0:10 + 7 * 16 + 32 + 9 - 1] seen;
        begin
            seen = '0;
            if (!$value$plusargs("jamix_params=%s", path)) begin
                $display("model: error: no +jamix_params=PATH given");
                $fatal(1);
            end
            fd = $fopen(path, "r");
            if (fd == 0) begin
                $display("model: error: can't open the parameter file %0s", path);
                $fatal(1);
            end
            while ($fgets(line, fd)) begin
                name = "";
                n = is_comment(line) ? 0 : $sscanf(line, "%s %f", name, value);
                if (n == 2) begin
                    slot = -1;
                    case (name)
                        "g1_re": begin g1_re = value; slot = 0; end
                        "g1_im": begin g1_im = value; slot = 1; end
                        "g3_re": begin g3_re = value; slot = 2; end
                        "g3_im": begin g3_im = value; slot = 3; end
                        "cm_re": begin cm_re = value; slot = 4; end
                        "cm_im": begin cm_im = value; slot = 5; end
                        "e":     begin e = value;     slot = 6; end
                        "t":     begin t = value;     slot = 7; end
                        "i0_re": begin i0_re = value; slot = 8; end
                        "i0_im": begin i0_im = value; slot = 9; end
                        "cc_wc_i":   begin cc_wc[0] = value; slot = 122; end
                        "cc_wc_q":   begin cc_wc[1] = value; slot = 123; end
                        "bq_w0_i":   begin bq_w0[0] = value; slot = 124; end
                        "bq_w0_q":   begin bq_w0[1] = value; slot = 125; end
                        "bq_q_i":    begin bq_q[0] = value;  slot = 126; end
                        "bq_q_q":    begin bq_q[1] = value;  slot = 127; end
                        "bq_n0_i":   begin bq_n0[0] = value; slot = 128; end
                        "bq_n0_q":   begin bq_n0[1] = value; slot = 129; end
                        "bq_n1_i":   begin bq_n1[0] = value; slot = 130; end
                        "bq_n1_q":   begin bq_n1[1] = value; slot = 131; end
                        "bq_n2_i":   begin bq_n2[0] = value; slot = 132; end
                        "bq_n2_q":   begin bq_n2[1] = value; slot = 133; end
                        "buf_g_i":   begin buf_g[0] = value; slot = 134; end
                        "buf_g_q":   begin buf_g[1] = value; slot = 135; end
                        "ppf_k_re":  begin pf_k_re = value;  slot = 136; end
                        "ppf_k_im":  begin pf_k_im = value;  slot = 137; end
                        "ko":    begin ko = value;    slot = 154; end
                        "koc":   begin koc = value;   slot = 155; end
                        "k2":    begin k2 = value;    slot = 156; end
                        "tau2":  begin tau2 = value;  slot = 157; end
                        "gcm":   begin gcm = value;   slot = 158; end
                        "mu_re": begin mu_re = value; slot = 159; end
                        "mu_im": begin mu_im = value; slot = 160; end
                        "lgl":   begin lgl = value;   slot = 161; end
                        "lgc":   begin lgc = value;   slot = 162; end
                        default: ;
                    endcase
                    for (c = 1; c <= 4; c = c + 1) begin
                        $sformat(key, "ppf_p%0d_re", c); if (name == key) begin pf_p_re[c] = value; slot = 134 + 4 * c; end
                        $sformat(key, "ppf_p%0d_im", c); if (name == key) begin pf_p_im[c] = value; slot = 135 + 4 * c; end
                        $sformat(key, "ppf_z%0d_re", c); if (name == key) begin pf_z_re[c] = value; slot = 136 + 4 * c; end
                        $sformat(key, "ppf_z%0d_im", c); if (name == key) begin pf_z_im[c] = value; slot = 137 + 4 * c; end
                    end
                    for (c = 0; c < 16; c = c + 1) begin
                        $sformat(key, "gl_%0d", c);  if (name == key) begin gl[c] = value;  slot = 10 + c; end
                        $sformat(key, "gc_%0d", c);  if (name == key) begin gc[c] = value;  slot = 26 + c; end
                        $sformat(key, "c_%0d", c);   if (name == key) begin cl[c] = value;  slot = 42 + c; end
                        $sformat(key, "kl_%0d", c);  if (name == key) begin kl[c] = value;  slot = 58 + c; end
                        $sformat(key, "kc_%0d", c);  if (name == key) begin kc[c] = value;  slot = 74 + c; end
                        $sformat(key, "v0i_%0d", c); if (name == key) begin v0i[c] = value; slot = 90 + c; end
                        $sformat(key, "v0q_%0d", c); if (name == key) begin v0q[c] = value; slot = 106 + c; end
                    end
                    if (slot < 0) begin
                        $display("model: error: unknown parameter %0s in %0s", name, path);
                        $fatal(1);
                    end
                    if (seen[slot]) begin
                        $display("model: error: %0s is given twice in %0s", name, path);
                        $fatal(1);
                    end
                    seen[slot] = 1'b1;
                end else if (!is_comment(line)) begin
                    $display("model: error: a garbled line in %0s: %0s", path, line);
                    $fatal(1);
                end
            end
            $fclose(fd);
            if (~&seen) begin
                $display("model: error: %0s lacks %0d of its %0d parameters", path, $countones(~seen), $bits(seen));
                $fatal(1);
            end
            if (!(tau2 >= 0.0 && gcm > 0.0)) begin
                $display("model: error: tau2 must not be negative, gcm must be positive");
                $fatal(1);
            end
            for (c = 0; c < 16; c = c + 1)
                if (!(cl[c] > 0.0)) begin
                    $display("model: error: c_%0d must be positive", c);
                    $fatal(1);
                end
        end
    endtask

    // a blank line or one whose first non-blank character is #
    function automatic bit is_comment(input reg [8*256-1:0] text);
        integer b;
        reg [7:0] ch;
        reg found;
        begin
            is_comment = 1'b1;
            found = 1'b0;
            for (b = 255; b >= 0; b = b - 1) begin
                ch = text[8*b +: 8];
                if (!found && ch != 0 && ch != " " && ch != "\t" && ch != "\n" && ch != "\r") begin
                    is_comment = (ch == "#");
                    found = 1'b1;
                end
            end
        end
    endfunction
endmodule
