// ---------------------------------------------------------------------------
// synth_netlist_forks.v  --  small netlist with its fork degrees listed
// ---------------------------------------------------------------------------
// Branches are the instance input pins a net drives, plus one for an output
// port. Listed by reading each instance line:
//
//   net      branches                                              k
//   a_T      set_c_and2.A, d_gate.a                                2
//   a_F      reset_c_ao21.A1                                       1
//   b_T      set_c_and2.B, b_inverter.A, d_gate.b, e_or2.A         4
//   b_F      reset_c_ao21.A2                                       1
//   RST      reset_c_ao21.B                                        1
//   c_T      d_gate.c, e_or2.B, output port                        3
//   c_F      output port                                           1
//   d        output port                                           1
//   e        output port                                           1
//   set_c    c_latch.S                                             1
//   reset_c  c_latch.R                                             1
//   b_n      d_gate.b_n                                            1
//
// Forks 2, 3 and 4 give f = 1 + 3 + 6 = 10.
`timescale 1ns/1ps

module forks_join (a, b, b_n, c, Y);
  input  a, b, b_n, c;
  output Y;

  assign Y = a & b_n | b & c;
endmodule

module forks (a_T, a_F, b_T, b_F, RST, c_T, c_F, d, e);
  input  a_T, a_F, b_T, b_F;
  input  RST;
  output c_T, c_F, d, e;
  wire   set_c, reset_c, b_n;

  /* latch and its covers */
  hdr_and2_1  set_c_and2   (.A(a_T), .B(b_T), .Y(set_c));
  hdr_ao21_1  reset_c_ao21 (.A1(a_F), .A2(b_F), .B(RST), .Y(reset_c));
  hdr_rsnor_1 c_latch      (.S(set_c), .R(reset_c), .Q(c_T), .QN(c_F));

  // single-rail loads
  hdr_inv_1   b_inverter   (.A(b_T), .Y(b_n));
  forks_join  d_gate       (.a(a_T), .b(b_T), .b_n(b_n), .c(c_T),
                            .Y(d));
  hdr_or2_1   e_or2        (.A(b_T), .B(c_T), .Y(e));
endmodule
