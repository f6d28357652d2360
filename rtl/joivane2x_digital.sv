// Digital side of the interleaved converter: both instances' correction logic and the code stream.
`timescale 1ns / 1ps

module joivane2x_digital (
    input  logic        clk2,
    input  logic        clka,
    input  logic        clkb,
    input  logic        rsta_n,
    input  logic        rstb_n,
    input  logic [5:0]  stage1_a,
    input  logic [30:0] flash_a,
    input  logic [5:0]  stage1_b,
    input  logic [30:0] flash_b,
    output logic [6:0]  code
);

  logic [6:0] code_a, code_b;

  joivane_logic logic_a (.clk(clka), .rst_n(rsta_n), .stage1(stage1_a), .flash(flash_a), .code(code_a));
  joivane_logic logic_b (.clk(clkb), .rst_n(rstb_n), .stage1(stage1_b), .flash(flash_b), .code(code_b));

  // The stream leaves reset last, once both instances' codes are defined
  joivane2x_logic stream (.clk2(clk2), .rst_n(rstb_n), .clka(clka), .code_a(code_a), .code_b(code_b), .code(code));

endmodule
