// Garbled connection list

module garbled (input wire A, output wire Y);
  sg13g2_inv_1 inv (.A(A) .Y(Y));
endmodule
