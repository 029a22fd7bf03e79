// Cell missing from the kit

module unknown_cell (input wire A, output wire Y);
  sg13g2_inv_3 inv (.A(A), .Y(Y));
endmodule
