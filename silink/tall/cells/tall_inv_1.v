// Behavioural model of tall_inv_1: inverter.
module tall_inv_1 (input A, output Y);
  assign Y = ~A;
endmodule
