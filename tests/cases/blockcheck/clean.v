// Clean block: kit cells make SLEEP_B and buffer the clock, and no trit net reaches them.
module clean (clk, sleep, t_in, t_out, q);
 input clk;
 input sleep;
 input [1:0] t_in;
 output t_out;
 output [1:0] q;

 wire sleep_b;
 wire clk_buf;
 wire clk_leaf;
 wire p;
 wire n;
 wire VPWR;
 wire VGND;
 wire VMID;

 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_0 (.VGND(VGND), .VPWR(VPWR));
 sky130_fd_sc_hd__inv_1 u_sleep_inv (.A(sleep), .Y(sleep_b), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR));
 sky130_fd_sc_hd__clkbuf_4 clkbuf_0_clk (.A(clk), .X(clk_buf), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR));
 sky130_fd_sc_hd__clkbuf_1 clkbuf_1_0_clk (.A(clk_buf), .X(clk_leaf), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR));
 tsti_1 u_sti (.A(t_in[0]), .SLEEP(sleep), .SLEEP_B(sleep_b), .VGND(VGND), .VMID(VMID), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .Y(t_out));
 tpti_1 u_pti (.A(t_in[1]), .SLEEP(sleep), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .Y(p));
 tnti_1 u_nti (.A(t_in[1]), .SLEEP_B(sleep_b), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .Y(n));
 tdff2_1 u_ff (.CLK(clk_leaf), .D0(p), .D1(n), .Q0(q[0]), .Q1(q[1]), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR));
endmodule
