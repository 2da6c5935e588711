// Behavioural model of tall_tielo: constant 0.
module tall_tielo (output LO);
  assign LO = 1'b0;
endmodule
