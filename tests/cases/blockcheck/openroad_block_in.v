// Small block for the OpenROAD fixture, with kit cells on binary nets only.
module trit_slice (clk, sleep, t_in, \t_out[0] , t_echo, q);
  input clk;
  input sleep;
  input [1:0] t_in;
  output \t_out[0] ;
  output t_echo;
  output [1:0] q;

  wire sleep_b;
  wire clk_buf;
  wire \mid[0] ;
  wire p;
  wire n;

  // KIT CELLS ON BINARY NETS
  sky130_fd_sc_hd__inv_1 u_sleep_inv (.A(sleep), .Y(sleep_b));
  sky130_fd_sc_hd__clkbuf_2 u_clk_buf (.A(clk), .X(clk_buf));
  sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_0 ();
  sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
  sky130_fd_sc_hd__decap_3 DECAP_0 ();

  // TRIT PATH
  tsti_1 u_sti0 (.A(t_in[0]), .SLEEP(sleep), .SLEEP_B(sleep_b), .Y(\mid[0] ));
  tsti_1 u_sti1 (.A(\mid[0] ), .SLEEP(sleep), .SLEEP_B(sleep_b), .Y(\t_out[0] ));
  assign t_echo = \t_out[0] ;

  // REGISTER
  tpti_1 u_pti (.A(t_in[1]), .SLEEP(sleep), .Y(p));
  tnti_1 u_nti (.A(t_in[1]), .SLEEP_B(sleep_b), .Y(n));
  tdff2_1 \u_reg/ff  (.CLK(clk_buf), .D0(p), .D1(n), .Q0(q[0]), .Q1(q[1]));
endmodule
