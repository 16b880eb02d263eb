// Register file of the PLL control logic, with overrides and read-back.
module regs
  import pn_coef_pkg::*;
(
  input  logic               clk,
  input  logic               rst_n,

  // HOST PORT
  input  logic [5:0]         addr,
  input  logic [15:0]        wdata,
  input  logic               we,
  output logic [15:0]        rdata,

  // CONTROL
  output logic               restart,        // one cycle, from a write of CTRL.START
  output logic               manual,
  output logic               band_en,
  output logic               cal_en,
  output logic               lock_en,
  output logic               manual_preset,
  output logic               manual_cpen,
  output logic               loss_clear,     // one cycle, from any write of STATUS
  output logic               window_clear,   // one cycle, from any write of WINDOW
  output logic               vbias_write,    // any write of VBIAS, not registered

  // OVERRIDES
  output logic               band_ovr,
  output logic [3:0]         band_val,
  output logic               vb_ovr,
  output logic [3:0]         vb_val,
  output logic               it_ovr,
  output logic [3:0]         it_val,
  output logic               icp_ovr,
  output logic [1:0]         icp_val,
  output logic               thr_ovr,
  output logic [4:0]         thr_val,
  output logic [4:0]         amp_max,

  // PREDICTOR AND LOCK SETTINGS
  output logic signed [15:0] pn_target,
  output logic signed [15:0] coef0,
  output logic signed [15:0] coef1,
  output logic signed [15:0] coef2,
  output logic signed [15:0] coef3,
  output logic signed [15:0] coef4,
  output logic [15:0]        lock_cfg,

  // READ-BACK
  input  logic [3:0]         state,
  input  logic               lock,
  input  logic               cal_fail,
  input  logic               refok,
  input  logic               ref_lost,
  input  logic [7:0]         loss_count,
  input  logic [3:0]         band_use,
  input  logic [3:0]         vb_use,
  input  logic [3:0]         it_use,
  input  logic [1:0]         icp_use,
  input  logic [4:0]         thr_use,
  input  logic [4:0]         amp,
  input  logic signed [15:0] pn_pred,
  input  logic [9:0]         count,
  input  logic [15:0]        window_status
);

  // ADDRESSES
  localparam logic [5:0] A_CTRL      = 6'h00;
  localparam logic [5:0] A_STATUS    = 6'h01;
  localparam logic [5:0] A_BAND      = 6'h02;
  localparam logic [5:0] A_VBIAS     = 6'h03;
  localparam logic [5:0] A_ITAIL     = 6'h04;
  localparam logic [5:0] A_ICP       = 6'h05;
  localparam logic [5:0] A_THR       = 6'h06;
  localparam logic [5:0] A_PN_TARGET = 6'h07;
  localparam logic [5:0] A_COEF0     = 6'h08;
  localparam logic [5:0] A_COEF1     = 6'h09;
  localparam logic [5:0] A_COEF2     = 6'h0a;
  localparam logic [5:0] A_COEF3     = 6'h0b;
  localparam logic [5:0] A_COEF4     = 6'h0c;
  localparam logic [5:0] A_AMP       = 6'h0d;
  localparam logic [5:0] A_PN_PRED   = 6'h0e;
  localparam logic [5:0] A_COUNT     = 6'h0f;
  localparam logic [5:0] A_LOCK_CFG  = 6'h10;
  localparam logic [5:0] A_WINDOW    = 6'h11;
  localparam logic [5:0] A_AMP_MAX   = 6'h12;

  // RESET VALUES
  localparam logic signed [15:0] PN_TARGET_RESET = PN_TARGET_FIT;  // from the fit, in pn_coef_pkg
  localparam logic [15:0]        LOCK_CFG_RESET  = 16'ha0d1;
  localparam logic [4:0]         AMP_MAX_RESET   = 5'd31;    // the largest code, so no code is skipped

  // WRITES
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      restart       <= 1'b0;
      manual        <= 1'b0;
      band_en       <= 1'b1;
      cal_en        <= 1'b1;
      lock_en       <= 1'b1;
      manual_preset <= 1'b1;
      manual_cpen   <= 1'b0;
      loss_clear    <= 1'b0;
      window_clear  <= 1'b0;
      band_ovr      <= 1'b0;
      band_val      <= 4'd8;
      vb_ovr        <= 1'b0;
      vb_val        <= 4'd8;
      it_ovr        <= 1'b0;
      it_val        <= 4'd5;
      icp_ovr       <= 1'b0;
      icp_val       <= 2'd2;
      thr_ovr       <= 1'b0;
      thr_val       <= 5'd0;
      pn_target     <= PN_TARGET_RESET;
      coef0         <= PN_COEF0;
      coef1         <= PN_COEF1;
      coef2         <= PN_COEF2;
      coef3         <= PN_COEF3;
      coef4         <= PN_COEF4;
      lock_cfg      <= LOCK_CFG_RESET;
      amp_max       <= AMP_MAX_RESET;
    end else begin
      restart    <= we && addr == A_CTRL && wdata[0];
      loss_clear   <= we && addr == A_STATUS;
      window_clear <= we && addr == A_WINDOW;

      if (we) begin
        case (addr)
          A_CTRL: begin
            manual        <= wdata[1];
            band_en       <= wdata[2];
            cal_en        <= wdata[3];
            lock_en       <= wdata[4];
            manual_preset <= wdata[5];
            manual_cpen   <= wdata[6];
          end
          A_BAND:      begin band_ovr <= wdata[15]; band_val <= wdata[3:0]; end
          A_VBIAS:     begin vb_ovr   <= wdata[15]; vb_val   <= wdata[3:0]; end
          A_ITAIL:     begin it_ovr   <= wdata[15]; it_val   <= wdata[3:0]; end
          A_ICP:       begin icp_ovr  <= wdata[15]; icp_val  <= wdata[1:0]; end
          A_THR:       begin thr_ovr  <= wdata[15]; thr_val  <= wdata[4:0]; end
          A_PN_TARGET: pn_target <= wdata;
          A_COEF0:     coef0     <= wdata;
          A_COEF1:     coef1     <= wdata;
          A_COEF2:     coef2     <= wdata;
          A_COEF3:     coef3     <= wdata;
          A_COEF4:     coef4     <= wdata;
          A_LOCK_CFG:  lock_cfg  <= wdata;
          A_AMP_MAX:   amp_max   <= wdata[4:0];
          default: ;
        endcase
      end
    end
  end

  // The sequencer takes this on the edge that loads the new code, so the filter bypass closes with it.
  assign vbias_write = we && addr == A_VBIAS;

  // READS
  logic [15:0] read_mux;

  always_comb begin
    case (addr)
      A_CTRL:      read_mux = {9'd0, manual_cpen, manual_preset, lock_en, cal_en, band_en, manual, 1'b0};
      A_STATUS:    read_mux = {loss_count, ref_lost, refok, cal_fail, lock, state};
      A_BAND:      read_mux = {band_ovr, 11'd0, band_use};
      A_VBIAS:     read_mux = {vb_ovr, 11'd0, vb_use};
      A_ITAIL:     read_mux = {it_ovr, 11'd0, it_use};
      A_ICP:       read_mux = {icp_ovr, 13'd0, icp_use};
      A_THR:       read_mux = {thr_ovr, 10'd0, thr_use};
      A_PN_TARGET: read_mux = pn_target;
      A_COEF0:     read_mux = coef0;
      A_COEF1:     read_mux = coef1;
      A_COEF2:     read_mux = coef2;
      A_COEF3:     read_mux = coef3;
      A_COEF4:     read_mux = coef4;
      A_AMP:       read_mux = {11'd0, amp};
      A_PN_PRED:   read_mux = pn_pred;
      A_COUNT:     read_mux = {6'd0, count};
      A_LOCK_CFG:  read_mux = lock_cfg;
      A_WINDOW:    read_mux = window_status;
      A_AMP_MAX:   read_mux = {11'd0, amp_max};
      default:     read_mux = 16'd0;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) rdata <= 16'd0;
    else        rdata <= read_mux;
  end

endmodule
