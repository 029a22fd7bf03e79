// Cell input left out

module open_pin (input wire A, input wire B, output wire Y);
  sg13g2_nand2_1 gate (.A(A), .Y(Y));
endmodule
