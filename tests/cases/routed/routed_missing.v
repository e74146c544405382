module pair (a, a_n, y, y_n);
  input a;
  input a_n;
  output y;
  output y_n;
  wire x;

  rc_tap tap_0 ();
  rc_dbuf u1 (.A(a), .A_N(a_n), .Y(x), .Y_N());
  rc_dbuf u2 (.A(x), .A_N(), .Y(y), .Y_N(y_n));
endmodule
