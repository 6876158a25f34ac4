// two compressor stages as a block generator writes them: the first stage's C on P1 of the second,
// its COUT on CIN of the next column's first stage and on P3 of the second, CIN of the first column tied low
module nfs_stages (a, b, c, d, e, f, g, s, carry, cout);
  input a, b, c, d, e, f, g;
  output s, carry, cout;
  wire s0, c0, cout0, s1, c1, cout1, s2, c2, cout2;

  wa_cmp42_1 column0 (.P0(a), .P1(b), .P2(c), .P3(d), .CIN(1'b0), .S(s0), .C(c0), .COUT(cout0));
  wa_cmp42_1 column1 (.P0(e), .P1(f), .P2(g), .P3(a), .CIN(cout0), .S(s1), .C(c1), .COUT(cout1));
  wa_cmp42_1 second (.P0(s0), .P1(c0), .P2(s1), .P3(cout1), .CIN(1'h0), .S(s2), .C(c2), .COUT(cout2));
  wa_rbuf_2 restore_c1 (.A(c1), .X(carry));
  wa_rbuf_2 restore_c2 (.A(c2), .X(cout));
  sg13g2_buf_1 drive_s (.A(s2), .X(s));
  wa_rbuf_2 restore_cout2 (.A(cout2), .X());
endmodule
