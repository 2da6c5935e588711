// Behavioural model of tall_buf_1: buffer.
module tall_buf_1 (input A, output Y);
  assign Y = A;
endmodule
