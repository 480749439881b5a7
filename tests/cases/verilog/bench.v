// Drives chain.v or chain_powered.v through both input levels and prints the outputs
`timescale 1ns/1ps
module bench;
  reg a;
  wire y, x, high, low;

  chain chain (.a(a), .y(y), .x(x), .high(high), .low(low));

  initial begin
    a = 1'b0;
    #10 $display("a=%b y=%b x=%b high=%b low=%b", a, y, x, high, low);
    a = 1'b1;
    #10 $display("a=%b y=%b x=%b high=%b low=%b", a, y, x, high, low);
    $finish;
  end
endmodule
