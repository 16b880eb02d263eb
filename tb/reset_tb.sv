// Reset test of ctrl_top: every output must be known during and after reset.
`timescale 1ns / 1ps
module reset_tb;

  logic        clk_logic = 1'b0;
  logic        rst_n;
  logic [9:0]  q = '0;
  logic        done = 1'b0;
  logic        refok = 1'b1;
  logic        cmp = 1'b0;
  logic        outwin = 1'b0;
  logic [5:0]  addr = '0;
  logic [15:0] wdata = '0;
  logic        we = 1'b0;

  logic        en, cpen, preset, quiet, pkclk, start, cntclr, flagclr, lock, cal_fail;
  logic [3:0]  band, vb, it;
  logic [1:0]  icp;
  logic [4:0]  thr;
  logic [15:0] rdata;

  ctrl_top dut (.*);

  // OUTPUT CHECK
  localparam int OUTPUTS = 16;
  logic [OUTPUTS-1:0] unknown;
  logic [OUTPUTS-1:0] seen = '0;
  int checks = 0;

  always_comb begin
    unknown[0]  = (^en)       === 1'bx;
    unknown[1]  = (^band)     === 1'bx;
    unknown[2]  = (^vb)       === 1'bx;
    unknown[3]  = (^it)       === 1'bx;
    unknown[4]  = (^icp)      === 1'bx;
    unknown[5]  = (^cpen)     === 1'bx;
    unknown[6]  = (^preset)   === 1'bx;
    unknown[7]  = (^thr)      === 1'bx;
    unknown[8]  = (^pkclk)    === 1'bx;
    unknown[9]  = (^start)    === 1'bx;
    unknown[10] = (^cntclr)   === 1'bx;
    unknown[11] = (^flagclr)  === 1'bx;
    unknown[12] = (^rdata)    === 1'bx;
    unknown[13] = (^lock)     === 1'bx;
    unknown[14] = (^cal_fail) === 1'bx;
    unknown[15] = (^quiet)    === 1'bx;
  end

  task automatic check(input string phase);
    checks++;
    if (unknown != 0 && (unknown & ~seen) != 0)
      $display("unknown outputs %b %s at %t", unknown, phase, $realtime);
    seen |= unknown;
  endtask

  // SEQUENCE
  initial begin
    $timeformat(-9, 1, " ns", 0);

    // reset asserted from power-up, before the first clock edge
    #0.5 rst_n = 1'b0;
    #0.5 check("in reset, no clock");

    repeat (4) begin
      #8 clk_logic = 1'b1;
      #8 clk_logic = 1'b0;
      check("in reset, clock running");
    end

    rst_n = 1'b1;
    for (int cycle = 0; cycle < 640; cycle++) begin
      addr = 6'(cycle);
      #8 clk_logic = 1'b1;
      #8 clk_logic = 1'b0;
      check("after reset");
    end

    $display("checks = %0d", checks);
    $display("reset_unknown_outputs = %0d", $countones(seen));
    $finish;
  end

endmodule
