// Behavioural model of tall_tdc_vn: the slow and fast lines pass their edges on; the arbiter,
// fired by the fast line's rising edge, says whether the slow line was already high.
module tall_tdc_vn (input INS, input INF, output OUTS, output OUTF, output reg Q);
  assign OUTS = INS;
  assign OUTF = INF;
  always @(posedge OUTF) Q <= OUTS;
endmodule
