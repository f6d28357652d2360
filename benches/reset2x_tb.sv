`timescale 1ns / 1ps

module reset2x_tb;

  localparam real PERIOD = 32.0;        // clk2
  localparam real DIVIDER_DELAY = 0.5;  // clka after clk2 rises
  localparam real CODE_DELAY = 3.0;     // an instance's code after clk2 rises at its own clock's fall
  localparam real GUARD = 2.0;          // a changing code is unknown from this long before its clk2 rise
  localparam int OFFSETS = 8;           // release points of rst_n, 4 ns apart from a clk2 rise
  localparam int CASES = 48;            // every offset with A released early or late and three later releases of the logic
  localparam int RESET_PERIODS = 4;
  localparam int RUN_TOGGLES = 24;
  localparam int MAX_SAMPLES = 512;

  logic       clk2;
  logic       rst_n;          // of joivane2x, into clkdiv
  logic       clka;
  logic       rsta_n;
  logic       rstb_n;
  logic       logic_rst_n;    // of the interleaving logic
  logic [6:0] code_a;
  logic [6:0] code_b;
  logic [6:0] code;

  logic [6:0] codes_a [MAX_SAMPLES];
  logic [6:0] codes_b [MAX_SAMPLES];
  logic [6:0] junk;           // what an instance's logic registers for a sample whose stage-1 bits it missed
  int         samples;
  string      path_a;
  string      path_b;

  int         number;         // of the case
  int         a_start;        // clk2 falls from the synchroniser's release to rsta_n's
  int         extra;          // clk2 falls from rstb_n's release to the logic's
  int         falls;          // since rst_n was released
  int         toggles;        // of clka since the divider started
  logic       synced;
  logic       a_ready;        // A's stage-1 bits were taken out of reset at its last clock rise
  logic       b_ready;
  logic       first_found;

  joivane2x_logic dut (.clk2, .rst_n(logic_rst_n), .clka, .code_a, .code_b, .code);

  // CLOCK
  initial begin
    clk2 = 1'b0;
    forever #(PERIOD / 2) clk2 = ~clk2;
  end

  // DIVIDER
  // rst_n is taken through two flip-flops on clk2 fall, then clka toggles at every clk2 rise, high in reset
  always @(negedge clk2 or negedge rst_n) begin
    if (!rst_n) falls <= 0;
    else        falls <= falls + 1;
  end

  assign synced = rst_n && falls >= 2;
  assign rsta_n = rst_n && falls >= 2 + a_start;
  assign rstb_n = rst_n && falls >= 3 + a_start;
  assign logic_rst_n = rst_n && falls >= 3 + a_start + extra;

  always @(posedge clk2 or negedge synced) begin
    if (!synced) clka <= 1'b1;
    else         clka <= #(DIVIDER_DELAY) ~clka;
  end

  // INSTANCES
  // Each code follows its clock's fall and holds the code of the sample taken at the fall before, provided the
  // logic was out of reset at the clock rise between. Codes are 0 in reset and unknown while they change.
  always @(negedge synced) begin
    toggles = 0;
    code_a = '0;
    code_b = '0;
    a_ready = 1'b0;
    b_ready = 1'b0;
  end

  always @(posedge clk2) begin
    #(PERIOD - GUARD);
    if (synced) begin
      if (clka) code_a = 'x;
      else      code_b = 'x;
    end
  end

  always @(posedge clk2) begin
    if (synced) begin : toggle
      int sample;
      sample = toggles;
      toggles = toggles + 1;
      if (sample % 2 == 1) a_ready = rsta_n;
      else                 b_ready = rstb_n;
      #(CODE_DELAY);
      if (sample % 2 == 0) begin
        if (!rsta_n)                       code_a = '0;
        else if (a_ready && sample >= 2)   code_a = codes_a[sample / 2 - 1];
        else                               code_a = junk;
        if (rsta_n && a_ready && sample >= 2 && !first_found) begin
          first_found = 1'b1;
          $display("first %0d %0d", number, sample - 2);
        end
      end else begin
        if (!rstb_n)                       code_b = '0;
        else if (b_ready && sample >= 3)   code_b = codes_b[(sample - 3) / 2];
        else                               code_b = junk;
        if (rstb_n && b_ready && sample >= 3 && !first_found) begin
          first_found = 1'b1;
          $display("first %0d %0d", number, sample - 2);
        end
      end
      #1.0 $display("stream %0d %0d %b", number, sample, code);
    end
  end

  // CASES AND CHECKS
  initial begin
    rst_n = 1'b0;
    a_start = 0;
    extra = 0;
    number = 0;
    junk = 7'h55;
    toggles = 0;
    code_a = '0;
    code_b = '0;
    a_ready = 1'b0;
    b_ready = 1'b0;
    if (!$value$plusargs("codes_a=%s", path_a)) $fatal(1, "no +codes_a=FILE");
    if (!$value$plusargs("codes_b=%s", path_b)) $fatal(1, "no +codes_b=FILE");
    if (!$value$plusargs("samples=%d", samples)) $fatal(1, "no +samples=N");
    if (!$value$plusargs("junk=%d", junk)) $fatal(1, "no +junk=CODE");
    if (samples < RUN_TOGGLES || samples > MAX_SAMPLES) $fatal(1, "samples out of range: %0d", samples);
    $readmemb(path_a, codes_a, 0, samples - 1);
    $readmemb(path_b, codes_b, 0, samples - 1);

    for (number = 0; number < CASES; number++) begin
      rst_n = 1'b0;
      a_start = (number / OFFSETS) % 2 == 0 ? 0 : 2;
      extra = number / (2 * OFFSETS);
      first_found = 1'b0;
      $display("case %0d %0.1f %0d %0d", number, 4.0 * (number % OFFSETS), a_start, extra);

      // In reset, read away from both edges
      @(posedge clk2);
      repeat (RESET_PERIODS) begin
        #(PERIOD / 4) $display("check reset %0.1f %b", $realtime, code);
        #(PERIOD / 2) $display("check reset %0.1f %b", $realtime, code);
        @(posedge clk2);
      end

      // rst_n is released at this case's offset from a clk2 rise, 0 and 16 ns on the edges themselves
      #(4.0 * (number % OFFSETS)) rst_n = 1'b1;
      @(posedge logic_rst_n);
      #0.1 $display("check release %0.1f %b", $realtime, code);
      while (toggles < RUN_TOGGLES) begin
        @(clk2);
        #0.1 $display("check run %0.1f %b", $realtime, code);
      end
      @(posedge clk2);
      #(PERIOD / 2);
    end

    $display("done");
    $finish;
  end

endmodule
