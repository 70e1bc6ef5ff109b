// OpenSTA runner case: an instance of a cell no library holds
module top (a, y);
  input a;
  output y;
  nokit_inv_1 u1 (.A(a), .Y(y));
endmodule
