// Binary band search on the counter, with the final bracket and the re-check.
module band_search (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       abort,
  input  logic       search,         // one cycle
  input  logic       recheck,        // one cycle
  input  logic [3:0] recheck_tol,    // counts
  output logic       finished,       // one cycle

  output logic       count_req,
  input  logic       count_valid,
  input  logic [9:0] count,

  output logic [3:0] band
);

  // 0.25 us after a band change
  localparam int SETTLE = 16;
  localparam logic [9:0] TARGET = 10'd512;

  typedef enum logic [2:0] {
    IDLE, SETTLING, COUNTING, NEXT, EXTRA, PICK, CHECKED
  } state_t;

  state_t state;
  logic [4:0] timer;
  logic [1:0] bit_index;
  logic [3:0] result;
  logic       checking;
  logic       extra_done;

  // Counts of the two bracketing bands: "fast" is the last band counted above 512,
  // "slow" the last trial that was rejected.
  logic [9:0] fast_count;
  logic       fast_seen;
  logic [9:0] slow_count;
  logic       last_kept;

  logic signed [10:0] error;
  logic signed [10:0] fast_error;
  logic signed [10:0] slow_error;
  logic [10:0] fast_distance;
  logic [10:0] slow_distance;

  always_comb begin
    error = $signed({1'b0, count}) - $signed({1'b0, TARGET});
    fast_error = $signed({1'b0, fast_count}) - $signed({1'b0, TARGET});
    slow_error = $signed({1'b0, slow_count}) - $signed({1'b0, TARGET});
    fast_distance = (fast_error < 0) ? 11'(-fast_error) : 11'(fast_error);
    slow_distance = (slow_error < 0) ? 11'(-slow_error) : 11'(slow_error);
  end

  // Band codes rise as the frequency falls, so a count above 512 keeps the bit.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= IDLE;
      finished   <= 1'b0;
      count_req  <= 1'b0;
      timer      <= '0;
      bit_index  <= '0;
      result     <= '0;
      checking   <= 1'b0;
      extra_done <= 1'b0;
      fast_count <= '0;
      fast_seen  <= 1'b0;
      slow_count <= '0;
      last_kept  <= 1'b0;
      band       <= 4'd8;
    end else if (abort) begin
      state     <= IDLE;
      finished  <= 1'b0;
      count_req <= 1'b0;
    end else begin
      finished <= 1'b0;

      case (state)
        IDLE: begin
          if (search) begin
            checking   <= 1'b0;
            extra_done <= 1'b0;
            fast_seen  <= 1'b0;
            bit_index  <= 2'd3;
            result     <= '0;
            band       <= 4'b1000;
            timer      <= 5'(SETTLE - 1);
            state      <= SETTLING;
          end else if (recheck) begin
            checking <= 1'b1;
            timer    <= 5'(SETTLE - 1);
            state    <= SETTLING;
          end
        end

        SETTLING: begin
          if (timer != 0) begin
            timer <= timer - 1'b1;
          end else begin
            count_req <= 1'b1;
            state     <= COUNTING;
          end
        end

        COUNTING: begin
          if (count_valid) begin
            count_req <= 1'b0;
            if (checking)        state <= CHECKED;
            else if (extra_done) state <= PICK;
            else                 state <= NEXT;

            if (!checking) begin
              if (extra_done) begin
                if (fast_seen) slow_count <= count;
                else           fast_count <= count;
              end else if (count > TARGET) begin
                result     <= band;
                fast_count <= count;
                fast_seen  <= 1'b1;
                last_kept  <= 1'b1;
              end else begin
                slow_count <= count;
                last_kept  <= 1'b0;
              end
            end
          end
        end

        NEXT: begin
          if (bit_index != 0) begin
            band      <= result | (4'b0001 << (bit_index - 1'b1));
            bit_index <= bit_index - 1'b1;
            timer     <= 5'(SETTLE - 1);
            state     <= SETTLING;
          end else begin
            state <= EXTRA;
          end
        end

        // At most one bracketing band is still uncounted after the four steps.
        EXTRA: begin
          if (last_kept && result != 4'd15) begin
            band       <= result + 1'b1;
            extra_done <= 1'b1;
            timer      <= 5'(SETTLE - 1);
            state      <= SETTLING;
          end else if (!last_kept && !fast_seen) begin
            band       <= result;
            extra_done <= 1'b1;
            timer      <= 5'(SETTLE - 1);
            state      <= SETTLING;
          end else begin
            state <= PICK;
          end
        end

        PICK: begin
          if (last_kept && result == 4'd15)     band <= 4'd15;
          else if (fast_distance <= slow_distance) band <= result;
          else                                   band <= result + 1'b1;
          finished <= 1'b1;
          state    <= IDLE;
        end

        CHECKED: begin
          if (error > $signed({7'd0, recheck_tol}) && band != 4'd15)
            band <= band + 1'b1;
          else if (error < -$signed({7'd0, recheck_tol}) && band != 4'd0)
            band <= band - 1'b1;
          finished <= 1'b1;
          state    <= IDLE;
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
