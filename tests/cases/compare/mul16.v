// The second design of our own for the with/without comparison, a datapath: a 16x16 unsigned
// multiplier between two register stages. Yosys makes its partial products and their adder array
// from `*` itself (no Booth recoding at the flow's defaults), so that the full adders' majority and
// sum terms, and not a designer's choice of gates, decide which cells ABC takes.
module mul16 (
  input             clk,
  input             rst_n,
  input      [15:0] a_in,
  input      [15:0] b_in,
  output reg [31:0] p
);
  reg [15:0] a, b;
  always @(posedge clk or negedge rst_n)
    if (!rst_n) {a, b} <= 0;
    else        {a, b} <= {a_in, b_in};

  always @(posedge clk or negedge rst_n)
    if (!rst_n) p <= 0;
    else        p <= a * b;
endmodule
