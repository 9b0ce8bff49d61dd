// The design of our own for the with/without comparison: a 16-bit magnitude
// comparator, a priority encoder and a small ALU between two register stages. Its logic is rich in
// AND-OR-INVERT and OR-AND-INVERT terms (carries, comparisons, selects), where complex gates pay off.
module cmp_alu (
  input             clk,
  input             rst_n,
  input      [15:0] a_in,
  input      [15:0] b_in,
  input      [2:0]  op_in,
  output reg [15:0] y,
  output reg        cout,
  output reg        gt,
  output reg        eq,
  output reg [3:0]  first_diff,  // the highest bit where a and b differ
  output reg        differ
);
  reg [15:0] a, b;
  reg [2:0]  op;
  always @(posedge clk or negedge rst_n)
    if (!rst_n) {a, b, op} <= 0;
    else        {a, b, op} <= {a_in, b_in, op_in};

  wire a_gt_b = a > b;
  wire a_eq_b = a == b;

  reg [3:0] index;
  integer i;
  always @* begin
    index = 4'd0;
    for (i = 0; i < 16; i = i + 1)
      if (a[i] ^ b[i]) index = i[3:0];
  end

  // op: 0 a+b, 1 a-b, 2 ~(a&b), 3 ~(a|b), 4 a^b, 5 max, 6 min, 7 a&b | ~a&b>>1 (a select per bit)
  wire [16:0] sum = {1'b0, a} + {1'b0, op[0] ? ~b : b} + {16'd0, op[0]};
  reg  [15:0] r;
  always @*
    case (op)
      3'd0, 3'd1: r = sum[15:0];
      3'd2:       r = ~(a & b);
      3'd3:       r = ~(a | b);
      3'd4:       r = a ^ b;
      3'd5:       r = a_gt_b ? a : b;
      3'd6:       r = a_gt_b ? b : a;
      default:    r = (a & b) | (~a & {1'b0, b[15:1]});
    endcase

  always @(posedge clk or negedge rst_n)
    if (!rst_n) {y, cout, gt, eq, first_diff, differ} <= 0;
    else        {y, cout, gt, eq, first_diff, differ} <= {r, sum[16], a_gt_b, a_eq_b, index, |(a ^ b)};
endmodule
