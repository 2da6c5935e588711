// Behavioural model of cml_xor2: Z = A ^ B.
module cml_xor2 (input A, input B, output Z);
  assign Z = A ^ B;
endmodule
