// mt_inv_1 driving mt_buf_4, for the timing and area examples in README.md
module chain (a, y);
  input a;
  output y;
  wire middle;

  mt_inv_1 first (.A(a), .Y(middle));
  mt_buf_4 second (.A(middle), .X(y));
endmodule
