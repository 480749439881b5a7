// Eight cells in a chain with a tie beside it, for the placement example in README.md
module row (a, y, high);
  input a;
  output y;
  output high;
  wire [5:0] stage;

  mt_inv_1 first (.A(a), .Y(stage[0]));
  mt_inv_2 second (.A(stage[0]), .Y(stage[1]));
  mt_buf_2 third (.A(stage[1]), .X(stage[2]));
  mt_inv_4 fourth (.A(stage[2]), .Y(stage[3]));
  mt_buf_4 fifth (.A(stage[3]), .X(stage[4]));
  mt_clkbuf_4 sixth (.A(stage[4]), .X(stage[5]));
  mt_inv_8 seventh (.A(stage[5]), .Y(y));
  mt_tiehi tie (.HI(high));
endmodule
