* tdrv_1: bit pair to trit, Y at VPWR for (P, N) = (0, 0), at VGND for (1, 1) and at VMID for the other two
.SUBCKT tdrv_1 N P VGND VMID VNB VPB VPWR Y
*.PININFO N:I P:I VGND:I VMID:I VNB:I VPB:I VPWR:I Y:O
* pull-up at VPWR, on for P = 0
MMP1 up P VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.15
* pull-up at Y, on for N = 0; it also takes Y from VPWR down to VMID
MMP2 Y N up VPB pfet_01v8_hvt m=4 w=1.0 l=0.15
* pull-down at VGND, on for N = 1
MMN1 down N VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
* pull-down at Y, on for P = 1; it also takes Y from VGND up to VMID
MMN2 Y P down VNB nfet_01v8 m=1 w=0.65 l=0.15
* inner node of the pull-up to VMID, on for P = 1
MMP3 up not_p VMID VPB pfet_01v8_hvt m=3 w=1.0 l=0.15
* inner node of the pull-down to VMID, on for N = 0
MMN3 down not_n VMID VNB nfet_01v8 m=1 w=0.65 l=0.15
* inverter of P
MMP4 not_p P VPWR VPB pfet_01v8_hvt m=1 w=0.42 l=0.15
MMN4 not_p P VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
* inverter of N
MMP5 not_n N VPWR VPB pfet_01v8_hvt m=1 w=0.42 l=0.15
MMN5 not_n N VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
* path to VMID for the illegal pair (0, 1), which a tdff2 can hold at power-up
MMP6 Y not_n guard VPB pfet_01v8_hvt m=1 w=0.42 l=1.0
MMP7 guard P VMID VPB pfet_01v8_hvt m=1 w=0.42 l=1.0
.ENDS tdrv_1
