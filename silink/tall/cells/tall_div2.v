// Behavioural model of tall_div2: Q toggles on every rising CLK. The circuit has no reset: it
// powers up in either state. INIT is that state; the bench reads it from the circuit before the
// first clock edge (silink.characterize.tall_function), every later sample is compared.
module tall_div2 #(parameter INIT = 1'bx) (input CLK, output reg Q);
  initial Q = INIT;
  always @(posedge CLK) Q <= ~Q;
endmodule
