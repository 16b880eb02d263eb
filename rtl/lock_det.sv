// Lock and loss-of-lock detection from the counter and the PFD's window flag.
module lock_det (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,          // one cycle
  input  logic       stop,
  input  logic [2:0] lock_tol,       // counts
  input  logic [2:0] loss_tol,       // counts
  input  logic [3:0] flag_period,    // cycles
  input  logic [1:0] lock_windows,

  output logic       count_req,
  input  logic       count_valid,
  input  logic       count_fault,    // one cycle, in place of count_valid
  input  logic [9:0] count,
  input  logic       outwin_s,
  output logic       flagclr,

  output logic       active,
  output logic       locked,
  output logic       loss,           // one cycle
  output logic       timeout         // one cycle
);

  // about 18 us of windows before the sequence starts again
  localparam int ACQUIRE_LIMIT = 15;
  localparam logic [9:0] TARGET = 10'd512;

  typedef enum logic [1:0] {IDLE, ACQUIRE, LOCKED} state_t;

  state_t state;
  logic [1:0] good;
  logic [3:0] windows;
  logic [3:0] flag_timer;
  logic [3:0] period;

  logic signed [10:0] error;
  logic [10:0] distance;
  logic good_window;
  logic good_count;

  always_comb begin
    error = $signed({1'b0, count}) - $signed({1'b0, TARGET});
    distance = (error < 0) ? 11'(-error) : 11'(error);
    good_window = distance <= 11'(lock_tol) && !outwin_s;
    // The flag needs three cycles to clear through its synchroniser.
    period = (flag_period < 4'd4) ? 4'd4 : flag_period;
  end

  assign good_count = count_valid && good_window;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= IDLE;
      count_req  <= 1'b0;
      flagclr    <= 1'b0;
      locked     <= 1'b0;
      loss       <= 1'b0;
      timeout    <= 1'b0;
      good       <= '0;
      windows    <= '0;
      flag_timer <= '0;
    end else begin
      flagclr <= 1'b0;
      loss    <= 1'b0;
      timeout <= 1'b0;

      if (stop) begin
        state     <= IDLE;
        count_req <= 1'b0;
        locked    <= 1'b0;
      end else begin
        case (state)
          IDLE: begin
            if (start) begin
              good      <= '0;
              windows   <= '0;
              flagclr   <= 1'b1;
              count_req <= 1'b1;
              state     <= ACQUIRE;
            end
          end

          // Two windows in a row within lock_tol of 512, with the flag clear over each.
          ACQUIRE: begin
            if (count_valid || count_fault) begin
              flagclr <= 1'b1;
              windows <= windows + 1'b1;
              good    <= good_count ? good + 1'b1 : 2'd0;

              if (good_count && {1'b0, good} + 3'd1 >= {1'b0, lock_windows}) begin
                locked     <= 1'b1;
                flag_timer <= period - 1'b1;
                state      <= LOCKED;
              end else if (windows == 4'(ACQUIRE_LIMIT)) begin
                count_req <= 1'b0;
                timeout   <= 1'b1;
                state     <= IDLE;
              end
            end
          end

          // Count windows run back to back, and the flag is cleared and read every period.
          LOCKED: begin
            if (flag_timer != 0) begin
              flag_timer <= flag_timer - 1'b1;
            end else begin
              flag_timer <= period - 1'b1;
              flagclr    <= 1'b1;
            end

            if ((flag_timer == 0 && outwin_s) ||
                (count_valid && distance >= 11'(loss_tol)) || count_fault) begin
              locked    <= 1'b0;
              loss      <= 1'b1;
              count_req <= 1'b0;
              state     <= IDLE;
            end
          end

          default: state <= IDLE;
        endcase
      end
    end
  end

  assign active = state != IDLE;

endmodule
