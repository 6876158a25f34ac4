// two compressors in a column with their carries restored, every NFS net on an input that accepts it
module nfs_cases (clk, rst_n, a, b, c, d, e, x, y, z);
  input clk;
  input rst_n;
  input a, b, c, d, e;
  output x, y, z;
  wire a_fs, s1, c1, cout1, s2, c2, cout2, c2_fs, cout2_fs, s2_fs;

  sg13g2_buf_1 drive_a (.A(a), .X(a_fs));
  wa_cmp42_1 first (.P0(a_fs), .P1(b), .P2(c), .P3(d), .CIN(e),
                    .S(s1), .C(c1), .COUT(cout1));
  wa_cmp42_1 second (.P0(s1), .P1(c1), .P2(a_fs), .P3(b), .CIN(cout1),
                     .S(s2), .C(c2), .COUT(cout2));
  wa_rbuf_2 restore_c (.A(c2), .X(c2_fs));
  wa_rbuf_2 restore_cout (.A(cout2), .X(cout2_fs));
  sg13g2_buf_1 drive_s (.A(s2), .X(s2_fs));
  sg13g2_dfrbpq_1 capture_s (.Q(x), .CLK(clk), .D(s2_fs), .RESET_B(rst_n));
  sg13g2_dfrbpq_1 capture_c (.Q(y), .CLK(clk), .D(c2_fs), .RESET_B(rst_n));
  sg13g2_dfrbpq_1 capture_cout (.Q(z), .CLK(clk), .D(cout2_fs), .RESET_B(rst_n));
endmodule
