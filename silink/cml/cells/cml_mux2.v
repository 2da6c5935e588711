// Behavioural model of cml_mux2: Z = S ? A : B.
module cml_mux2 (input A, input B, input S, output Z);
  assign Z = S ? A : B;
endmodule
