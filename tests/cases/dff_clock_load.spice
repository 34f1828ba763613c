* Clock-driven inverters into known capacitors, in the ports of tdff2_1, for the clock energy bench
.subckt clock_load_small CLK D0 D1 Q0 Q1 VGND VNB VPB VPWR
X1 out CLK VGND VNB sky130_fd_pr__nfet_01v8 w=2 l=0.15
X2 out CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15
C1 out VGND 50f
R0 Q0 D0 1k
R1 Q1 D1 1k
.ends

.subckt clock_load_large CLK D0 D1 Q0 Q1 VGND VNB VPB VPWR
X1 out CLK VGND VNB sky130_fd_pr__nfet_01v8 w=2 l=0.15
X2 out CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15
C1 out VGND 150f
R0 Q0 D0 1k
R1 Q1 D1 1k
.ends
