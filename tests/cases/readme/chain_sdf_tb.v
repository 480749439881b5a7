// Testbench of chain.v with OpenSTA's delays, for the back-annotation example in README.md
`timescale 1ns/1ps
module chain_sdf_tb;
  reg a = 0;
  wire y;

  chain dut (.a(a), .y(y));

  initial begin
    $sdf_annotate("build/chain.sdf", dut);
    $monitor("%.3f ns a = %b y = %b", $realtime, a, y);
    #10 a = 1;
    #10 a = 0;
    #10 $finish;
  end
endmodule
