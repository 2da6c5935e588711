// Behavioural model of tall_dco_cs: with EN low the ring stops with OUT low; with EN high it
// oscillates (x here: its frequency is measured by the cell's own bench, not compared).
module tall_dco_cs (input EN, input C0, input C1, input C2, output OUT);
  assign OUT = EN ? 1'bx : 1'b0;
endmodule
