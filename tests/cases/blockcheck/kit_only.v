// A block of kit cells only, as when the wrong netlist is handed over.
module kit_only (a, y);
 input a;
 output y;

 wire VPWR;
 wire VGND;

 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_0 (.VGND(VGND), .VPWR(VPWR));
 sky130_fd_sc_hd__inv_1 u_inv (.A(a), .Y(y), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR));
endmodule
