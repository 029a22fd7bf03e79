// Pin that the cell does not have

module bad_pin (input wire A, output wire Y);
  sg13g2_inv_1 inv (.A(A), .Z(Y));
endmodule
