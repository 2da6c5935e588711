// Behavioural model of tall_dff_samp: rising-edge D flip-flop (no reset: Q is x until the first edge).
module tall_dff_samp (input D, input CLK, output reg Q);
  always @(posedge CLK) Q <= D;
endmodule
