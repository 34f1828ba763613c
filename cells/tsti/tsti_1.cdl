* tsti_1: simple ternary inverter, Y = -A, with its mid level from VMID
.SUBCKT tsti_1 A SLEEP SLEEP_B VGND VMID VNB VPB VPWR Y
*.PININFO A:I SLEEP:I SLEEP_B:I VGND:I VMID:I VNB:I VPB:I VPWR:I Y:O
* inverter, balanced so that Y sits near VMID with A at VMID
MMP1 Y A VPWR VPB pfet_01v8 m=1 w=0.55 l=0.15
MMN1 Y A VGND VNB nfet_01v8 m=1 w=0.55 l=0.6
* transmission gate from Y to VMID, off in sleep
MMP2 VMID SLEEP Y VPB pfet_01v8_hvt m=1 w=0.42 l=1.5
MMN2 Y SLEEP_B VMID VNB nfet_01v8 m=1 w=0.42 l=1.5
.ENDS tsti_1
