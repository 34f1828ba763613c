* a pull-up of the kit's usual flavour
.SUBCKT inv_hvt A VGND VNB VPB VPWR Y
MMP1 Y A VPWR VPB pfet_01v8_hvt m=1 w=0.42 l=0.15
MMN1 Y A VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
.ENDS inv_hvt
