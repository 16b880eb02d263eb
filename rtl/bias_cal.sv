// Base-bias calibration against the linear phase-noise predictor.
module bias_cal (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               abort,
  input  logic               start,          // one cycle
  output logic               finished,       // one cycle

  input  logic [3:0]         band,
  input  logic [3:0]         itail,
  input  logic signed [15:0] coef0,
  input  logic signed [15:0] coef1,
  input  logic signed [15:0] coef2,
  input  logic signed [15:0] coef3,
  input  logic signed [15:0] coef4,
  input  logic signed [15:0] pn_target,
  input  logic [4:0]         amp_max,
  input  logic               cmp,

  output logic [3:0]         vb,
  output logic [4:0]         thr,
  output logic               pkclk,
  output logic [4:0]         amp,
  output logic signed [15:0] pn_pred,
  output logic               cal_fail
);

  // 0.2 us for the bias, then 0.3 us for the detector filter
  localparam int BIAS_SETTLE = 13;
  localparam int PKDET_SETTLE = 19;
  localparam int WAIT_CYCLES = BIAS_SETTLE + PKDET_SETTLE;

  typedef enum logic [2:0] {IDLE, WAIT, SET, EVALUATE, SUM, CHOOSE} state_t;

  state_t state;
  logic [5:0] timer;
  logic [2:0] bit_index;
  logic [4:0] result;
  logic [1:0] term;
  logic signed [23:0] acc;
  logic signed [15:0] pn_min;
  logic [3:0] vb_min;
  logic [4:0] excess_min;

  // PREDICTOR TERMS
  // The code terms are summed while the bias settles, the amplitude term last.
  logic signed [15:0] coef_term;
  logic [4:0] code_term;
  logic signed [21:0] product;

  always_comb begin
    case (term)
      2'd1:    begin coef_term = coef2; code_term = {1'b0, itail}; end
      2'd2:    begin coef_term = coef3; code_term = {1'b0, band};  end
      2'd3:    begin coef_term = coef4; code_term = {1'b0, vb};    end
      default: begin coef_term = coef1; code_term = result;        end
    endcase
    product = coef_term * $signed({1'b0, code_term});
  end

  logic signed [15:0] acc_sat;

  always_comb begin
    if (acc > 24'sd32767)       acc_sat = 16'sh7fff;
    else if (acc < -24'sd32768) acc_sat = 16'sh8000;
    else                        acc_sat = 16'(acc);
  end

  // CODE CHOICE
  // A code above AMP_MAX never meets the target. The fallback code is the lowest prediction among the
  // codes within AMP_MAX, or the lowest amplitude code when every code is above it.
  logic       amp_ok, better;
  logic [4:0] excess;

  always_comb begin
    amp_ok = result <= amp_max;
    excess = amp_ok ? 5'd0 : result - amp_max;
    better = excess < excess_min || (excess == excess_min && acc_sat < pn_min);
  end

  // SEQUENCE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= IDLE;
      finished   <= 1'b0;
      timer      <= '0;
      bit_index  <= '0;
      result     <= '0;
      term       <= '0;
      acc        <= '0;
      pn_min     <= 16'sh7fff;
      vb_min     <= '0;
      excess_min <= '1;
      vb         <= 4'd8;
      thr        <= '0;
      pkclk      <= 1'b0;
      amp        <= '0;
      pn_pred    <= '0;
      cal_fail   <= 1'b0;
    end else if (abort) begin
      state    <= IDLE;
      finished <= 1'b0;
      pkclk    <= 1'b0;
    end else begin
      finished <= 1'b0;

      case (state)
        IDLE: begin
          if (start) begin
            vb         <= '0;
            cal_fail   <= 1'b0;
            pn_min     <= 16'sh7fff;
            vb_min     <= '0;
            excess_min <= '1;
            acc        <= 24'(coef0);
            term       <= 2'd1;
            timer      <= 6'(WAIT_CYCLES - 1);
            state      <= WAIT;
          end
        end

        WAIT: begin
          if (term != 2'd0) begin
            acc  <= acc + 24'(product);
            term <= term + 1'b1;
          end

          if (timer != 0) begin
            timer <= timer - 1'b1;
          end else begin
            bit_index <= 3'd4;
            result    <= '0;
            thr       <= 5'b10000;
            state     <= SET;
          end
        end

        // Binary search for the highest threshold code that the amplitude exceeds. The
        // comparator decides on the rising pkclk edge with the code set one cycle earlier.
        SET: begin
          pkclk <= 1'b1;
          state <= EVALUATE;
        end

        // cmp settles a few hundred ps after pkclk rises and holds until the next rising edge,
        // so it is sampled directly one cycle later.
        EVALUATE: begin
          pkclk <= 1'b0;
          if (cmp) result <= thr;
          if (bit_index != 0) begin
            thr       <= (cmp ? thr : result) | (5'b00001 << (bit_index - 1'b1));
            bit_index <= bit_index - 1'b1;
            state     <= SET;
          end else begin
            state <= SUM;
          end
        end

        SUM: begin
          amp   <= result;
          acc   <= acc + 24'(product);
          state <= CHOOSE;
        end

        CHOOSE: begin
          pn_pred <= acc_sat;
          if (better) begin
            pn_min     <= acc_sat;
            vb_min     <= vb;
            excess_min <= excess;
          end

          if (amp_ok && acc_sat <= pn_target) begin
            finished <= 1'b1;
            state    <= IDLE;
          end else if (vb == 4'd15) begin
            vb       <= better ? vb : vb_min;
            cal_fail <= 1'b1;
            finished <= 1'b1;
            state    <= IDLE;
          end else begin
            vb    <= vb + 1'b1;
            acc   <= 24'(coef0);
            term  <= 2'd1;
            timer <= 6'(WAIT_CYCLES - 1);
            state <= WAIT;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
