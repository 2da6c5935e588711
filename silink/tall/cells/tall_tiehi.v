// Behavioural model of tall_tiehi: constant 1.
module tall_tiehi (output HI);
  assign HI = 1'b1;
endmodule
