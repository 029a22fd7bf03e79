// Continuous assignment

module assigned (input wire A, output wire Y);
  assign Y = A;
endmodule
