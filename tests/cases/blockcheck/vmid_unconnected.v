// The global connection skipped tsti_1, so its VMID pin is left out.
module vmid_unconnected (t_in, t_out);
 input t_in;
 output t_out;

 wire VPWR;
 wire VGND;
 wire VMID;

 tsti_1 u_sti (.A(t_in), .SLEEP(VGND), .SLEEP_B(VPWR), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .Y(t_out));
endmodule
