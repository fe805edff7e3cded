`timescale 1ns/1ps

module trim_sar #(
  parameter int unsigned SETTLE = 8    // clocks from a new code to req
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       cmp_valid,
  input  logic       cmp,
  output logic [3:0] code,
  output logic       req,
  output logic       busy,
  output logic       done
);

  localparam int unsigned CW = (SETTLE > 1) ? $clog2(SETTLE) : 1;
  localparam logic [CW-1:0] SETTLE_LOAD = CW'(SETTLE - 1);

  typedef enum logic [2:0] {
    IDLE,      // no search, or the code held after one
    SETTLING,  // trial code applied, counting
    ASK,       // req high, waiting for cmp_valid
    RELEASE,   // decided, waiting for cmp_valid low
    FLUSH,     // restarted with req high: the answer in flight is discarded
    CLEAR      // restarted: waiting for cmp_valid low before 1000b
  } state_t;

  // synchronisers
  // start resets high so that a start held through reset is no edge
  logic [2:0] start_sr;
  logic [1:0] valid_sr, cmp_sr;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start_sr <= 3'b111;
      valid_sr <= 2'b00;
      cmp_sr   <= 2'b00;
    end else begin
      start_sr <= {start_sr[1:0], start};
      valid_sr <= {valid_sr[0], cmp_valid};
      cmp_sr   <= {cmp_sr[0], cmp};
    end
  end

  logic start_rise, valid_s, cmp_s;
  assign start_rise = start_sr[1] & ~start_sr[2];
  assign valid_s    = valid_sr[1];
  assign cmp_s      = cmp_sr[1];

  // search
  state_t          state, state_n;
  logic [1:0]      bit_k, bit_n;
  logic [CW-1:0]   cnt, cnt_n;
  logic [3:0]      code_n;
  logic            req_n, busy_n, done_n;

  always_comb begin
    state_n = state;
    bit_n   = bit_k;
    cnt_n   = cnt;
    code_n  = code;
    req_n   = req;
    busy_n  = busy;
    done_n  = done;

    case (state)
      IDLE: ;
      SETTLING:
        if (cnt != '0) cnt_n = cnt - 1'b1;
        else if (!valid_s) begin
          req_n   = 1'b1;
          state_n = ASK;
        end
      ASK:
        if (valid_s) begin
          code_n[bit_k] = cmp_s;    // cmp = 1 keeps the bit
          req_n         = 1'b0;
          state_n       = RELEASE;
        end
      RELEASE:
        if (!valid_s) begin
          if (bit_k == 2'd0) begin
            busy_n  = 1'b0;
            done_n  = 1'b1;
            state_n = IDLE;
          end else begin
            bit_n         = bit_k - 1'b1;
            code_n[bit_n] = 1'b1;
            cnt_n         = SETTLE_LOAD;
            state_n       = SETTLING;
          end
        end
      FLUSH:
        if (valid_s) begin
          req_n   = 1'b0;
          state_n = CLEAR;
        end
      CLEAR: ;
      default: state_n = IDLE;
    endcase

    // restart rule: close an open handshake, then 1000b once cmp_valid is low
    if (start_rise) begin
      busy_n = 1'b1;
      done_n = 1'b0;
      if (state == ASK && !valid_s) state_n = FLUSH;
      else if (state != FLUSH) begin
        code_n  = code;
        req_n   = 1'b0;
        state_n = CLEAR;
      end
    end
    if (state_n == CLEAR && !valid_s) begin
      code_n  = 4'b1000;
      bit_n   = 2'd3;
      cnt_n   = SETTLE_LOAD;
      state_n = SETTLING;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      bit_k <= 2'd3;
      cnt   <= '0;
      code  <= 4'b1000;
      req   <= 1'b0;
      busy  <= 1'b0;
      done  <= 1'b0;
    end else begin
      state <= state_n;
      bit_k <= bit_n;
      cnt   <= cnt_n;
      code  <= code_n;
      req   <= req_n;
      busy  <= busy_n;
      done  <= done_n;
    end
  end

endmodule
