// Every kind of cell, with no supply pins, for the Icarus runs of tests/test_verilog.py
`timescale 1ns/1ps
module chain (a, y, x, high, low);
  input a;
  output y, x, high, low;
  wire middle;

  mt_inv_1 first (.A(a), .Y(middle));
  mt_buf_2 second (.A(middle), .X(y));
  mt_clkbuf_4 third (.A(a), .X(x));
  mt_tiehi tie_high (.HI(high));
  mt_tielo tie_low (.LO(low));
  mt_tap tap ();
  mt_fill_1 fill ();
endmodule
