// The design the Yosys check maps with the kit's cells and ours: a function that one of our cells
// (fsg_a211oi_1) implements in one stage and the kit's cells in two.
module aoi211 (input a, b, c, d, output y);
  assign y = ~((a & b) | c | d);
endmodule
