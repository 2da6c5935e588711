// Behavioural model of cml_latch: transparent while CK is high.
module cml_latch (input D, input CK, output reg Q);
  always @* if (CK) Q = D;
endmodule
