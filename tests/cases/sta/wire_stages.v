// Three wire stages, sg13g2_buf_8 through 250 um, 500 um and 1000 um of metal5 into A of sg13g2_buf_4
module wire_stages (in_buf_8_metal5_250um_30ps, out_buf_8_metal5_250um_30ps,
                    in_buf_8_metal5_500um_30ps, out_buf_8_metal5_500um_30ps,
                    in_buf_8_metal5_1000um_30ps, out_buf_8_metal5_1000um_30ps);
  input in_buf_8_metal5_250um_30ps;
  output out_buf_8_metal5_250um_30ps;
  input in_buf_8_metal5_500um_30ps;
  output out_buf_8_metal5_500um_30ps;
  input in_buf_8_metal5_1000um_30ps;
  output out_buf_8_metal5_1000um_30ps;
  wire w_buf_8_metal5_250um_30ps;
  wire w_buf_8_metal5_500um_30ps;
  wire w_buf_8_metal5_1000um_30ps;

  sg13g2_buf_8 d_buf_8_metal5_250um_30ps (.A(in_buf_8_metal5_250um_30ps), .X(w_buf_8_metal5_250um_30ps));
  sg13g2_buf_4 r_buf_8_metal5_250um_30ps (.A(w_buf_8_metal5_250um_30ps), .X(out_buf_8_metal5_250um_30ps));

  sg13g2_buf_8 d_buf_8_metal5_500um_30ps (.A(in_buf_8_metal5_500um_30ps), .X(w_buf_8_metal5_500um_30ps));
  sg13g2_buf_4 r_buf_8_metal5_500um_30ps (.A(w_buf_8_metal5_500um_30ps), .X(out_buf_8_metal5_500um_30ps));

  sg13g2_buf_8 d_buf_8_metal5_1000um_30ps (.A(in_buf_8_metal5_1000um_30ps), .X(w_buf_8_metal5_1000um_30ps));
  sg13g2_buf_4 r_buf_8_metal5_1000um_30ps (.A(w_buf_8_metal5_1000um_30ps), .X(out_buf_8_metal5_1000um_30ps));
endmodule
