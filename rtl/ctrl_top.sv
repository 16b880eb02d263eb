// Control logic of the clock generator: start-up, band search, bias calibration and lock.
module ctrl_top (
  input  logic        clk_logic,
  input  logic        rst_n,

  // TO THE ANALOG PART
  output logic        en,
  output logic [3:0]  band,
  output logic [3:0]  vb,
  output logic [3:0]  it,
  output logic [1:0]  icp,
  output logic        cpen,
  output logic        preset,
  output logic        quiet,
  output logic [4:0]  thr,
  output logic        pkclk,
  output logic        start,
  output logic        cntclr,
  output logic        flagclr,

  // FROM THE ANALOG PART
  input  logic [9:0]  q,
  input  logic        done,
  input  logic        refok,
  input  logic        cmp,
  input  logic        outwin,

  // HOST
  input  logic [5:0]  addr,
  input  logic [15:0] wdata,
  input  logic        we,
  output logic [15:0] rdata,
  output logic        lock,
  output logic        cal_fail
);

  // Tail code 8 is the operating table's at every corner (model/operating_codes.csv), where the base-bias
  // range holds the phase-noise optimum with the pair in its LiT range.
  localparam logic [3:0] IT_DEFAULT = 4'd8;
  localparam logic [1:0] ICP_DEFAULT = 2'd3;

  logic clk;
  assign clk = clk_logic;

  // RESET SYNCHRONISER
  logic [1:0] reset_pipe;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_pipe <= 2'b00;
    else        reset_pipe <= {reset_pipe[0], 1'b1};
  end

  assign reset_n = reset_pipe[1];

  // INPUT SYNCHRONISERS
  logic [1:0] done_pipe, outwin_pipe, refok_pipe;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      done_pipe   <= '0;
      outwin_pipe <= 2'b11;
      refok_pipe  <= '0;
    end else begin
      done_pipe   <= {done_pipe[0], done};
      outwin_pipe <= {outwin_pipe[0], outwin};
      refok_pipe  <= {refok_pipe[0], refok};
    end
  end

  // REFERENCE LOSS
  // clk_logic comes from the reference, so it stops before refok falls. The flag is set
  // without a clock and forces the preset and pump enable until the sequencer clears it.
  logic ref_lost, lost_set, ref_lost_clear;
  logic [1:0] lost_pipe;
  logic ref_lost_s;

  assign lost_set = !refok || !rst_n;

  always_ff @(posedge clk or posedge lost_set) begin
    if (lost_set)            ref_lost <= 1'b1;
    else if (ref_lost_clear) ref_lost <= 1'b0;
  end

  // Set with the flag, so the sequencer sees it on the first edge after the reference returns.
  always_ff @(posedge clk or posedge lost_set) begin
    if (lost_set) lost_pipe <= 2'b11;
    else          lost_pipe <= {lost_pipe[0], ref_lost};
  end

  assign ref_lost_s = lost_pipe[1];

  // REGISTERS
  logic restart, manual, band_en, cal_en, lock_en, manual_preset, manual_cpen, loss_clear, vbias_write;
  logic band_ovr, vb_ovr, it_ovr, icp_ovr, thr_ovr;
  logic [3:0] band_val, vb_val, it_val;
  logic [1:0] icp_val;
  logic [4:0] thr_val, amp_max;
  logic signed [15:0] pn_target, coef0, coef1, coef2, coef3, coef4;
  logic [15:0] lock_cfg;

  logic [3:0] state_code;
  logic [7:0] loss_count;
  logic locked;
  logic [4:0] amp;
  logic signed [15:0] pn_pred;
  logic [9:0] count;
  logic window_clear;
  logic [15:0] window_status;

  regs u_regs (
    .clk           (clk),
    .rst_n         (reset_n),
    .addr          (addr),
    .wdata         (wdata),
    .we            (we),
    .rdata         (rdata),
    .restart       (restart),
    .manual        (manual),
    .band_en       (band_en),
    .cal_en        (cal_en),
    .lock_en       (lock_en),
    .manual_preset (manual_preset),
    .manual_cpen   (manual_cpen),
    .loss_clear    (loss_clear),
    .window_clear  (window_clear),
    .vbias_write   (vbias_write),
    .band_ovr      (band_ovr),
    .band_val      (band_val),
    .vb_ovr        (vb_ovr),
    .vb_val        (vb_val),
    .it_ovr        (it_ovr),
    .it_val        (it_val),
    .icp_ovr       (icp_ovr),
    .icp_val       (icp_val),
    .thr_ovr       (thr_ovr),
    .thr_val       (thr_val),
    .amp_max       (amp_max),
    .pn_target     (pn_target),
    .coef0         (coef0),
    .coef1         (coef1),
    .coef2         (coef2),
    .coef3         (coef3),
    .coef4         (coef4),
    .lock_cfg      (lock_cfg),
    .state         (state_code),
    .lock          (lock),
    .cal_fail      (cal_fail),
    .refok         (refok_pipe[1]),
    .ref_lost      (ref_lost_s),
    .loss_count    (loss_count),
    .band_use      (band),
    .vb_use        (vb),
    .it_use        (it),
    .icp_use       (icp),
    .thr_use       (thr),
    .amp           (amp),
    .pn_pred       (pn_pred),
    .count         (count),
    .window_status (window_status)
  );

  // SEQUENCER
  logic seq_preset, seq_cpen, abort;
  logic band_search_start, band_recheck_start, band_finished;
  logic cal_start, cal_finished;
  logic lock_start, lock_stop, lock_active, lock_loss, lock_timeout;
  logic count_req, band_count_req, lock_count_req, count_valid, count_fault;

  assign count_req = band_count_req || lock_count_req;

  seq u_seq (
    .clk                (clk),
    .rst_n              (reset_n),
    .restart            (restart),
    .manual             (manual),
    .band_en            (band_en),
    .cal_en             (cal_en),
    .lock_en            (lock_en),
    .manual_preset      (manual_preset),
    .manual_cpen        (manual_cpen),
    .band_ovr           (band_ovr),
    .vb_ovr             (vb_ovr),
    .ref_lost_s         (ref_lost_s),
    .loss_clear         (loss_clear),
    .vbias_write        (vbias_write),
    .vb                 (vb),
    .en                 (en),
    .preset             (seq_preset),
    .cpen               (seq_cpen),
    .quiet              (quiet),
    .ref_lost_clear     (ref_lost_clear),
    .abort              (abort),
    .band_search_start  (band_search_start),
    .band_recheck_start (band_recheck_start),
    .band_finished      (band_finished),
    .cal_start          (cal_start),
    .cal_finished       (cal_finished),
    .lock_start         (lock_start),
    .lock_stop          (lock_stop),
    .lock_active        (lock_active),
    .lock_locked        (locked),
    .lock_loss          (lock_loss),
    .lock_timeout       (lock_timeout),
    .count_req          (count_req),
    .count_valid        (count_valid),
    .count_fault        (count_fault),
    .count              (count),
    .cntclr             (cntclr),
    .start              (start),
    .done_s             (done_pipe[1]),
    .q                  (q),
    .window_clear       (window_clear),
    .window_status      (window_status),
    .state_code         (state_code),
    .loss_count         (loss_count)
  );

  // BAND SEARCH
  logic [3:0] search_band;

  band_search u_band_search (
    .clk         (clk),
    .rst_n       (reset_n),
    .abort       (abort),
    .search      (band_search_start),
    .recheck     (band_recheck_start),
    .recheck_tol (lock_cfg[9:6]),
    .finished    (band_finished),
    .count_req   (band_count_req),
    .count_valid (count_valid),
    .count       (count),
    .band        (search_band)
  );

  // BIAS CALIBRATION
  logic [3:0] cal_vb;
  logic [4:0] cal_thr;
  logic       cal_failed;

  bias_cal u_bias_cal (
    .clk       (clk),
    .rst_n     (reset_n),
    .abort     (abort),
    .start     (cal_start),
    .finished  (cal_finished),
    .band      (band),
    .itail     (it),
    .coef0     (coef0),
    .coef1     (coef1),
    .coef2     (coef2),
    .coef3     (coef3),
    .coef4     (coef4),
    .pn_target (pn_target),
    .amp_max   (amp_max),
    .cmp       (cmp),
    .vb        (cal_vb),
    .thr       (cal_thr),
    .pkclk     (pkclk),
    .amp       (amp),
    .pn_pred   (pn_pred),
    .cal_fail  (cal_failed)
  );

  // LOCK DETECTION
  lock_det u_lock_det (
    .clk          (clk),
    .rst_n        (reset_n),
    .start        (lock_start),
    .stop         (lock_stop),
    .lock_tol     (lock_cfg[2:0]),
    .loss_tol     (lock_cfg[5:3]),
    .flag_period  (lock_cfg[13:10]),
    .lock_windows (lock_cfg[15:14]),
    .count_req    (lock_count_req),
    .count_valid  (count_valid),
    .count_fault  (count_fault),
    .count        (count),
    .outwin_s     (outwin_pipe[1]),
    .flagclr      (flagclr),
    .active       (lock_active),
    .locked       (locked),
    .loss         (lock_loss),
    .timeout      (lock_timeout)
  );

  // CODES IN USE
  assign band = band_ovr ? band_val : search_band;
  assign vb   = vb_ovr   ? vb_val   : cal_vb;
  assign it   = it_ovr   ? it_val   : IT_DEFAULT;
  assign icp  = icp_ovr  ? icp_val  : ICP_DEFAULT;
  assign thr  = thr_ovr  ? thr_val  : cal_thr;

  // OUTPUTS HELD BY A MISSING REFERENCE
  assign preset   = seq_preset || ref_lost;
  assign cpen     = seq_cpen && !ref_lost;
  assign lock     = locked && !ref_lost;
  assign cal_fail = cal_failed;

endmodule
