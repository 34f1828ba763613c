// Port buffering put a kit buffer between the trit port t_in and tsti_1.
module kit_buffer_on_trit (t_in, t_out);
 input t_in;
 output t_out;

 wire t_in_buf;
 wire VPWR;
 wire VGND;
 wire VMID;

 sky130_fd_sc_hd__buf_1 input1 (.A(t_in), .X(t_in_buf), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR));
 tsti_1 u_sti (.A(t_in_buf), .SLEEP(VGND), .SLEEP_B(VPWR), .VGND(VGND), .VMID(VMID), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .Y(t_out));
endmodule
