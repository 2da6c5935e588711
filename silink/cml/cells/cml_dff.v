// Behavioural model of cml_dff: rising-edge D flip-flop.
module cml_dff (input D, input CK, output reg Q);
  always @(posedge CK) Q <= D;
endmodule
