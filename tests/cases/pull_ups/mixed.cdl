* one lvt and one standard pull-up beside an hvt one
.SUBCKT inv_mixed A B VGND VNB VPB VPWR Y
MMP1 Y A VPWR VPB pfet_01v8_lvt m=2 w=0.42 l=0.35
MMP2 Y B VPWR VPB pfet_01v8 m=1 w=0.55 l=0.15
MMP3 Y B VPWR VPB pfet_01v8_hvt m=1 w=0.42 l=5.0
MMN1 Y A VGND VNB nfet_01v8 m=1 w=0.42 l=3.0
.ENDS inv_mixed
