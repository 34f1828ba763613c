// The VMID pin of tsti_1 landed on VPWR.
module vmid_other_net (t_in, t_out);
 input t_in;
 output t_out;

 wire VPWR;
 wire VGND;
 wire VMID;

 tsti_1 u_sti (.A(t_in), .SLEEP(VGND), .SLEEP_B(VPWR), .VGND(VGND), .VMID(VPWR), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .Y(t_out));
endmodule
