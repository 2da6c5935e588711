// Behavioural model of cml_bbpd: Alexander phase detector.
module cml_bbpd (input D, input CK, output EARLY, output LATE);
  reg q1, q2, q3, q4;
  always @(posedge CK) begin
    q1 <= D;
    q3 <= q1;
    q4 <= q2;
  end
  always @(negedge CK) q2 <= D;
  assign LATE = q3 ^ q4;
  assign EARLY = q4 ^ q1;
endmodule
