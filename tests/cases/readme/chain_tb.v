// Testbench of chain.v for the gate-level simulation example in README.md
`timescale 1ns/1ps
module chain_tb;
  reg a = 0;
  wire y;

  chain dut (.a(a), .y(y));

  initial begin
    $monitor("%.3f ns a = %b y = %b", $realtime, a, y);
    #10 a = 1;
    #10 a = 0;
    #10 $finish;
  end
endmodule
