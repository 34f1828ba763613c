// Escaped names throughout, with a kit buffer on the escaped trit net \t_mid[0].
module \escaped.block  (\t_in[0] , t_out);
 input \t_in[0] ;
 output [0:0] t_out;

 wire \t_mid[0] ;
 wire \t_mid[0]_buf ;
 wire \VPWR ;
 wire VGND;
 wire VMID;

 tsti_1 \u_sti/first  (.A(\t_in[0] ), .SLEEP(VGND), .SLEEP_B(VPWR), .VGND(VGND), .VMID(\VMID ), .VNB(VGND), .VPB(VPWR), .VPWR(\VPWR ), .Y(\t_mid[0] ));
 sky130_fd_sc_hd__buf_2 \rebuffer/u_buf  (.A(\t_mid[0] ), .X(\t_mid[0]_buf ), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR));
 tsti_1 \u_sti/second  (.A(\t_mid[0]_buf ), .SLEEP(VGND), .SLEEP_B(VPWR), .VGND(VGND), .VMID(VMID), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .Y(t_out[0]));
endmodule
