* inv_lvt, extracted by Magic
.subckt inv_lvt A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.42 l=0.35
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.42 l=3
C0 Y VGND 0.5f
.ends
