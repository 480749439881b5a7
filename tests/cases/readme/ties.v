// A constant of each level, a copy and an inversion as RTL, for the tie and buffer example in README.md
module ties (input a, output high, output low, output copy, output inverted);
  assign high = 1'b1;
  assign low = 1'b0;
  assign copy = a;
  assign inverted = ~a;
endmodule
