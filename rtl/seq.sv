// Start-up sequencer and the counter's window handshake.
module seq (
  input  logic       clk,
  input  logic       rst_n,

  // CONTROL
  input  logic       restart,
  input  logic       manual,
  input  logic       band_en,
  input  logic       cal_en,
  input  logic       lock_en,
  input  logic       manual_preset,
  input  logic       manual_cpen,
  input  logic       band_ovr,
  input  logic       vb_ovr,
  input  logic       ref_lost_s,
  input  logic       loss_clear,
  input  logic       vbias_write,
  input  logic [3:0] vb,             // base-bias code in use

  // ANALOG CONTROLS
  output logic       en,
  output logic       preset,
  output logic       cpen,
  output logic       quiet,
  output logic       ref_lost_clear,

  // BLOCKS
  output logic       abort,
  output logic       band_search_start,
  output logic       band_recheck_start,
  input  logic       band_finished,
  output logic       cal_start,
  input  logic       cal_finished,
  output logic       lock_start,
  output logic       lock_stop,
  input  logic       lock_active,
  input  logic       lock_locked,
  input  logic       lock_loss,
  input  logic       lock_timeout,

  // COUNTER
  input  logic       count_req,
  output logic       count_valid,
  output logic       count_fault,    // one cycle, every try of a count failed
  output logic [9:0] count,
  output logic       cntclr,
  output logic       start,
  input  logic       done_s,
  input  logic [9:0] q,

  // STATUS
  input  logic        window_clear,
  output logic [15:0] window_status,
  output logic [3:0]  state_code,
  output logic [7:0]  loss_count
);

  // 3 us of preset for C1 through its switch
  localparam int PRESET_CYCLES = 188;
  // A good window gives done 66 cycles after start, through the counter's
  // synchroniser and the done synchroniser, so one cycle either way is allowed.
  localparam int WINDOW_CYCLES = 66;
  localparam int WINDOW_SLACK  = 1;
  // twice a good window
  localparam int COUNT_TIMEOUT = 132;
  localparam int COUNT_TRIES   = 3;
  // 1 us with the bias filters bypassed after a base-bias code is written
  localparam int QUIET_HOLD    = 63;

  typedef enum logic [3:0] {
    PRESET    = 4'd0,
    SEARCH    = 4'd1,
    CALIBRATE = 4'd2,
    RECHECK   = 4'd3,
    ACQUIRE   = 4'd4,
    LOCKED    = 4'd5,
    RUN       = 4'd6,
    MANUAL    = 4'd7,
    FAULT     = 4'd8
  } state_t;

  state_t state, next;
  logic [7:0] timer;

  // NEXT STATE
  logic do_search, do_cal;
  state_t release_state, after_cal, after_search, after_preset;

  always_comb begin
    do_search = band_en && !band_ovr;
    do_cal    = cal_en && !vb_ovr;

    if (lock_en) release_state = ACQUIRE;
    else         release_state = RUN;

    if (do_search) after_cal = RECHECK;
    else           after_cal = release_state;

    if (do_cal) after_search = CALIBRATE;
    else        after_search = after_cal;

    if (manual)         after_preset = MANUAL;
    else if (do_search) after_preset = SEARCH;
    else                after_preset = after_search;

    next = state;
    if (restart || (ref_lost_s && state != MANUAL)) begin
      next = PRESET;
    end else begin
      case (state)
        PRESET:    if (manual || timer == 0) next = after_preset;
        SEARCH: begin
          if (manual)             next = MANUAL;
          else if (count_fault)   next = FAULT;
          else if (band_finished) next = after_search;
        end
        CALIBRATE: if (manual) next = MANUAL; else if (cal_finished) next = after_cal;
        RECHECK: begin
          if (manual)             next = MANUAL;
          else if (count_fault)   next = FAULT;
          else if (band_finished) next = release_state;
        end
        ACQUIRE: begin
          if (manual)            next = MANUAL;
          else if (!lock_en)     next = RUN;
          else if (count_fault)  next = FAULT;
          else if (lock_timeout) next = PRESET;
          else if (lock_locked)  next = LOCKED;
        end
        LOCKED: begin
          if (manual)           next = MANUAL;
          else if (!lock_en)    next = RUN;
          else if (count_fault) next = FAULT;
          else if (lock_loss)   next = PRESET;
        end
        RUN:    if (manual) next = MANUAL; else if (lock_en) next = ACQUIRE;
        MANUAL: if (!manual) next = PRESET;
        // held with the loop preset until CTRL.START, manual mode or a reference loss
        FAULT:  if (manual) next = MANUAL;
        default: next = PRESET;
      endcase
    end
  end

  // STATE AND CONTROLS
  logic entering;
  assign entering = next != state;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state              <= PRESET;
      timer              <= 8'(PRESET_CYCLES - 1);
      en                 <= 1'b0;
      preset             <= 1'b1;
      cpen               <= 1'b0;
      ref_lost_clear     <= 1'b0;
      abort              <= 1'b0;
      band_search_start  <= 1'b0;
      band_recheck_start <= 1'b0;
      cal_start          <= 1'b0;
      lock_start         <= 1'b0;
      lock_stop          <= 1'b1;
      loss_count         <= '0;
    end else begin
      state <= next;
      en    <= 1'b1;

      // The preset time starts again while the reference is missing.
      if (next == PRESET && (entering || ref_lost_s || restart)) timer <= 8'(PRESET_CYCLES - 1);
      else if (timer != 0)                                        timer <= timer - 1'b1;

      case (next)
        ACQUIRE, LOCKED, RUN: begin preset <= 1'b0; cpen <= 1'b1; end
        MANUAL:               begin preset <= manual_preset; cpen <= manual_cpen; end
        default:              begin preset <= 1'b1; cpen <= 1'b0; end
      endcase

      ref_lost_clear     <= next == PRESET || next == MANUAL;
      abort              <= (next == PRESET || next == MANUAL || next == FAULT) &&
                            (entering || restart || ref_lost_s);
      band_search_start  <= next == SEARCH && entering;
      band_recheck_start <= next == RECHECK && entering;
      cal_start          <= next == CALIBRATE && entering;
      lock_start         <= (next == ACQUIRE && entering) || (next == MANUAL && lock_en && !lock_active);
      lock_stop          <= !(next == ACQUIRE || next == LOCKED || (next == MANUAL && lock_en));

      if (loss_clear)                                          loss_count <= '0;
      else if (state == LOCKED && next == PRESET && lock_loss && loss_count != 8'hff)
                                                               loss_count <= loss_count + 1'b1;
    end
  end

  assign state_code = state;

  // BIAS FILTER BYPASS
  // A code that moves outside a calibration step, as when a failed calibration falls back to its best
  // code, holds the bypass as a write does, so vbase is not left to settle through the filter.
  logic [5:0] quiet_timer;
  logic [3:0] vb_last;
  logic       vb_moved, bypass_state;

  always_comb begin
    vb_moved = vb != vb_last && next != CALIBRATE;
    case (next)
      PRESET, SEARCH, CALIBRATE, FAULT: bypass_state = 1'b1;
      default:                          bypass_state = 1'b0;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      quiet       <= 1'b0;
      quiet_timer <= '0;
      vb_last     <= 4'd8;
    end else begin
      vb_last <= vb;

      if (vbias_write || vb_moved) quiet_timer <= 6'(QUIET_HOLD - 1);
      else if (quiet_timer != 0)   quiet_timer <= quiet_timer - 1'b1;

      quiet <= !(bypass_state || vbias_write || vb_moved || quiet_timer != 0);
    end
  end

  // COUNT WINDOW
  // One cycle of cntclr, a gap, one cycle of start, then done through its synchroniser.
  // A window whose done comes early, late or never is cleared and counted again, and
  // after COUNT_TRIES such windows in a row count_fault is raised instead of count_valid.
  // A rest cycle after each count lets the requester drop count_req before it is seen again.
  typedef enum logic [2:0] {C_IDLE, C_CLEAR, C_GAP, C_START, C_WAIT, C_REST} count_state_t;

  count_state_t count_state;
  logic [7:0] count_timer;
  logic [1:0] tries;
  logic       window_early, window_late, done_missing, fault_seen;
  logic [3:0] retries;
  logic [7:0] window_length;
  logic       window_bad, window_failed;

  always_comb begin
    window_bad = count_timer < 8'(WINDOW_CYCLES - WINDOW_SLACK) ||
                 count_timer > 8'(WINDOW_CYCLES + WINDOW_SLACK);
    window_failed = (done_s && window_bad) || (!done_s && count_timer == 8'(COUNT_TIMEOUT));
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count_state   <= C_IDLE;
      count_timer   <= '0;
      tries         <= '0;
      count_valid   <= 1'b0;
      count_fault   <= 1'b0;
      count         <= '0;
      cntclr        <= 1'b0;
      start         <= 1'b0;
      window_early  <= 1'b0;
      window_late   <= 1'b0;
      done_missing  <= 1'b0;
      fault_seen    <= 1'b0;
      retries       <= '0;
      window_length <= '0;
    end else begin
      count_valid <= 1'b0;
      count_fault <= 1'b0;
      cntclr      <= 1'b0;
      start       <= 1'b0;

      if (window_clear) begin
        window_early <= 1'b0;
        window_late  <= 1'b0;
        done_missing <= 1'b0;
        fault_seen   <= 1'b0;
        retries      <= '0;
      end

      if (abort || ref_lost_s) begin
        count_state <= C_IDLE;
      end else begin
        case (count_state)
          C_IDLE: begin
            tries <= '0;
            if (count_req) begin cntclr <= 1'b1; count_state <= C_CLEAR; end
          end
          C_CLEAR: count_state <= C_GAP;
          C_GAP:   begin start <= 1'b1; count_state <= C_START; end
          C_START: begin count_timer <= 8'd1; count_state <= C_WAIT; end
          C_WAIT: begin
            if (done_s || count_timer == 8'(COUNT_TIMEOUT)) window_length <= done_s ? count_timer : 8'hff;

            if (window_failed) begin
              if (done_s && count_timer < 8'(WINDOW_CYCLES)) window_early <= 1'b1;
              if (done_s && count_timer > 8'(WINDOW_CYCLES)) window_late  <= 1'b1;
              if (!done_s)                                  done_missing <= 1'b1;
              count <= done_s ? q : '0;

              if (tries == 2'(COUNT_TRIES - 1)) begin
                count_fault <= 1'b1;
                fault_seen  <= 1'b1;
                count_state <= C_REST;
              end else begin
                tries       <= tries + 1'b1;
                cntclr      <= 1'b1;
                count_state <= C_CLEAR;
                if (retries != 4'hf) retries <= retries + 1'b1;
              end
            end else if (done_s) begin
              count       <= q;
              count_valid <= 1'b1;
              count_state <= C_REST;
            end else begin
              count_timer <= count_timer + 1'b1;
            end
          end
          C_REST:  count_state <= C_IDLE;
          default: count_state <= C_IDLE;
        endcase
      end
    end
  end

  assign window_status = {retries, fault_seen, done_missing, window_late, window_early, window_length};

endmodule
