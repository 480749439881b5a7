// chain.v with VDD and VSS on every instance, compiled with USE_POWER_PINS defined
`timescale 1ns/1ps
module chain (a, y, x, high, low);
  input a;
  output y, x, high, low;
  wire middle;
  supply1 vdd;
  supply0 vss;

  mt_inv_1 first (.A(a), .Y(middle), .VDD(vdd), .VSS(vss));
  mt_buf_2 second (.A(middle), .X(y), .VDD(vdd), .VSS(vss));
  mt_clkbuf_4 third (.A(a), .X(x), .VDD(vdd), .VSS(vss));
  mt_tiehi tie_high (.HI(high), .VDD(vdd), .VSS(vss));
  mt_tielo tie_low (.LO(low), .VDD(vdd), .VSS(vss));
  mt_tap tap (.VDD(vdd), .VSS(vss));
  mt_fill_1 fill (.VDD(vdd), .VSS(vss));
endmodule
