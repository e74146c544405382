module pair (a, a_n, y, y_n);
  input a;
  input a_n;
  output y;
  output y_n;
  wire x;
  wire x_n;

  rc_dbuf u1 (.A(a), .A_N(a_n), .Y(x), .Y_N(x_n));
  rc_dbuf u2 (.A(x), .A_N(x_n), .Y(y), .Y_N(y_n))
  rc_tap tap_0 ();
endmodule
