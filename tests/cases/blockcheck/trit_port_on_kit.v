// The trit port t_in feeds tsti_1 and also a kit delay buffer.
module trit_port_on_kit (t_in, t_out, late);
 input t_in;
 output t_out;
 output late;

 wire VPWR;
 wire VGND;
 wire VMID;

 sky130_fd_sc_hd__clkdlybuf4s50_1 u_delay (.A(t_in), .X(late), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR));
 tsti_1 u_sti (.A(t_in), .SLEEP(VGND), .SLEEP_B(VPWR), .VGND(VGND), .VMID(VMID), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .Y(t_out));
endmodule
