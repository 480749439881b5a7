// One inverter as RTL, for the synthesis example in README.md
module invert (input a, output y);
  assign y = ~a;
endmodule
