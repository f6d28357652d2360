`timescale 1ns / 1ps

module reset_tb;

  localparam real PERIOD = 64.0;
  localparam int RESET_PERIODS = 3;
  localparam int RUN_PERIODS = 8;

  logic        clk;
  logic        rst_n;
  logic [5:0]  stage1;
  logic [30:0] flash;
  logic [6:0]  code;
  int          sample;

  joivane_logic dut (.clk, .rst_n, .stage1, .flash, .code);

  // CLOCK
  initial begin
    clk = 1'b1;
    forever begin
      #(PERIOD / 2) clk = ~clk;
    end
  end

  // CODES
  // Known levels from time zero, stepping after each edge as the latches do, so X can come only from the registers
  initial begin
    sample = 0;
    stage1 = '0;
    flash = '0;
    forever begin
      @(negedge clk);
      #0.5 stage1 = 6'((1 << (sample % 7)) - 1);
      @(posedge clk);
      #1.0 flash = 31'((1 << (sample % 32)) - 1);
      sample = sample + 1;
    end
  end

  // RESET AND CHECKS
  // rst_n is low from time zero, as from a power-on reset
  initial begin
    rst_n = 1'b0;
    #(PERIOD);
    repeat (RESET_PERIODS - 1) begin
      #(PERIOD / 4) $display("check reset %0.1f %b", $realtime, code);
      #(PERIOD / 2) $display("check reset %0.1f %b", $realtime, code);
      #(PERIOD / 4);
    end

    // Released in track, away from both edges
    #(PERIOD / 4) rst_n = 1'b1;
    #0.1 $display("check release %0.1f %b", $realtime, code);
    repeat (RUN_PERIODS) begin
      @(negedge clk);
      #0.1 $display("check run %0.1f %b", $realtime, code);
      @(posedge clk);
      #0.1 $display("check run %0.1f %b", $realtime, code);
    end
    $display("done");
    $finish;
  end

endmodule
