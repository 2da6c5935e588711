// Behavioural model of cml_c2c: the CMOS output follows the CML input.
module cml_c2c (input IN, output OUT);
  assign OUT = IN;
endmodule
