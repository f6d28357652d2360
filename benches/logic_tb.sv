`timescale 1ns / 1ps

module logic_tb;

  localparam real PERIOD = 64.0;
  localparam real STAGE1_DELAY = 0.5;  // stage-1 latches fire after phi1e falls, 0.3 ns past CLK fall
  localparam real FLASH_DELAY = 1.0;   // flash latches fire on cmp2, which rises with CLK
  localparam int MAX_SAMPLES = 1024;

  logic        clk;
  logic        rst_n;
  logic [5:0]  stage1;
  logic [30:0] flash;
  logic [6:0]  code;

  logic [36:0] stimulus [MAX_SAMPLES];  // {stage1, flash} of each sample
  int          samples;
  string       path;

  joivane_logic dut (.clk, .rst_n, .stage1, .flash, .code);

  // CLOCK
  // High is track, and the sample is taken when CLK falls
  always begin
    clk = 1'b1;
    #(PERIOD / 2);
    clk = 1'b0;
    #(PERIOD / 2);
  end

  // STIMULUS
  initial begin
    rst_n = 1'b0;
    stage1 = '0;
    flash = '0;
    if (!$value$plusargs("stimulus=%s", path)) $fatal(1, "no +stimulus=FILE");
    if (!$value$plusargs("samples=%d", samples)) $fatal(1, "no +samples=N");
    if (samples < 1 || samples > MAX_SAMPLES) $fatal(1, "samples out of range: %0d", samples);
    $readmemb(path, stimulus, 0, samples - 1);

    // Reset is released in track, away from both edges
    repeat (2) @(negedge clk);
    @(posedge clk);
    #(PERIOD / 4) rst_n = 1'b1;

    // The code of a sample is read one period after its CLK fall
    for (int sample = 0; sample <= samples; sample++) begin
      @(negedge clk);
      #(STAGE1_DELAY);
      if (sample > 0) $display("code %0d %0d", sample - 1, code);
      if (sample == samples) break;
      stage1 = stimulus[sample][36:31];
      @(posedge clk);
      #(FLASH_DELAY);
      flash = stimulus[sample][30:0];
    end

    $display("done %0d", samples);
    $finish;
  end

endmodule
