// sg13g2_buf_8 driving a wire into A of sg13g2_buf_4
module ccs_stage (in, out);
  input in;
  output out;
  wire n1;

  sg13g2_buf_8 driver (.A(in), .X(n1));
  sg13g2_buf_4 receiver (.A(n1), .X(out));
endmodule
