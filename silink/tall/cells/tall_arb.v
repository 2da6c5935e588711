// Behavioural model of tall_arb: the sense amplifier fires on A's rising edge and decides
// whether B was already high; the NAND latch holds the decision (x until the first edge).
module tall_arb (input A, input B, output reg Q, output QB);
  always @(posedge A) Q <= B;
  assign QB = ~Q;
endmodule
