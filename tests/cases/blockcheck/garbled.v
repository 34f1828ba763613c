// A netlist cut off inside an instance, with a stray line after it.
module garbled (t_in, t_out);
 input t_in;
 output t_out;

 wire VPWR;
 wire VGND;
 wire VMID;

 tsti_1 u_sti (.A(t_in), .SLEEP(VGND), .SLEEP_B(VPWR), .VGND(VGND), .VMID(VMID), .VNB(VGND),
 this line is not Verilog
