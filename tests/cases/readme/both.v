// Two inputs and one AND as RTL, for the synthesis example in README.md
module both (input a, input b, output y);
  assign y = a & b;
endmodule
