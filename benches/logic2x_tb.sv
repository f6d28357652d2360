`timescale 1ns / 1ps

module logic2x_tb;

  localparam real PERIOD = 32.0;        // clk2
  localparam real DIVIDER_DELAY = 0.5;  // clka after clk2 rises
  localparam real CODE_DELAY = 3.0;     // an instance's code after clk2 rises at its own clock's fall
  localparam real GUARD = 2.0;          // a changing code is garbled from this long before its clk2 rise
  localparam int LATENCY = 3;           // clk2 periods from a sampling edge to its code on the pins
  localparam int MAX_SAMPLES = 512;

  logic       clk2;
  logic       rst_n;
  logic       clka;
  logic [6:0] code_a;
  logic [6:0] code_b;
  logic [6:0] code;

  logic [6:0] codes_a [MAX_SAMPLES];  // code of each sample of A, in its own order
  logic [6:0] codes_b [MAX_SAMPLES];
  int         samples;                // of each instance
  string      path_a;
  string      path_b;

  joivane2x_logic dut (.clk2, .rst_n, .clka, .code_a, .code_b, .code);

  function automatic logic [6:0] code_of(input logic [6:0] codes [MAX_SAMPLES], input int sample);
    return (sample >= 0 && sample < samples) ? codes[sample] : '0;
  endfunction

  // CLOCK
  always begin
    clk2 = 1'b0;
    #(PERIOD / 2);
    clk2 = 1'b1;
    #(PERIOD / 2);
  end

  // STIMULUS
  initial begin
    rst_n = 1'b0;
    clka = 1'b1;
    code_a = '0;
    code_b = '0;
    if (!$value$plusargs("codes_a=%s", path_a)) $fatal(1, "no +codes_a=FILE");
    if (!$value$plusargs("codes_b=%s", path_b)) $fatal(1, "no +codes_b=FILE");
    if (!$value$plusargs("samples=%d", samples)) $fatal(1, "no +samples=N");
    if (samples < 1 || samples > MAX_SAMPLES) $fatal(1, "samples out of range: %0d", samples);
    $readmemb(path_a, codes_a, 0, samples - 1);
    $readmemb(path_b, codes_b, 0, samples - 1);
    repeat (2) @(posedge clk2);

    // Toggle n of clka is a sampling edge: A samples at even toggles, B at odd ones. Each instance's code of the
    // sample at toggle n shows from toggle n + 2 on, and it is garbled around that edge, so that a register taking
    // it there reads the complement.
    for (int toggle = 0; toggle < 2 * samples + LATENCY; toggle++) begin
      @(negedge clk2);
      if (toggle == 3) rst_n = 1'b1;  // as rstb_n, on the fall after B's clock rises
      #(PERIOD / 2 - GUARD);
      if (toggle % 2 == 0) code_a = ~code_a;
      else                 code_b = ~code_b;

      @(posedge clk2);
      #(DIVIDER_DELAY) clka = ~clka;
      #(CODE_DELAY - DIVIDER_DELAY);
      if (toggle % 2 == 0) code_a = code_of(codes_a, toggle / 2 - 1);
      else                 code_b = code_of(codes_b, (toggle - 3) / 2);

      #1.0;
      if (toggle >= LATENCY) $display("code %0d %0d", toggle - LATENCY, code);
    end

    $display("done %0d", 2 * samples);
    $finish;
  end

endmodule
