module top (a, b, y);
  input a, b;
  output y;
  AND2_X1 u1 (.A(a), .B(b), .Y(y));
endmodule
