// Merges the codes of instances A and B into one stream in sample order.
`timescale 1ns / 1ps

module joivane2x_logic (
    input  logic       clk2,
    input  logic       rst_n,
    input  logic       clka,    // from clkdiv, toggles just after clk2 rises
    input  logic [6:0] code_a,
    input  logic [6:0] code_b,
    output logic [6:0] code
);

  logic clka_held;  // clka between two clk2 rises

  // PHASE
  // clka is taken at clk2 fall, halfway between its toggles, so this register never races clkdiv. It needs no reset
  // because it follows clka from the first clk2 fall, long before rst_n is released.
  always_ff @(negedge clk2) clka_held <= clka;

  // STREAM
  // clka high means that A samples at this rise and code_a changes just after it, so code_b is taken, and the other
  // way round. The code of each sample thus reaches the pins three clk2 periods after its sampling edge.
  always_ff @(posedge clk2 or negedge rst_n) begin
    if (!rst_n) code <= '0;
    else        code <= clka_held ? code_b : code_a;
  end

endmodule
