// Behavioural model of tall_tdc_dl: OUT follows IN (after the stage delay, not modelled);
// Q samples the line (OUT, logically IN) on CLK's rising edge.
module tall_tdc_dl (input IN, input CLK, output OUT, output reg Q);
  assign OUT = IN;
  always @(posedge CLK) Q <= OUT;
endmodule
