// One register and no logic, for the flip-flop example in README.md
module register (input clock, input d, output reg q);
  always @(posedge clock) q <= d;
endmodule
