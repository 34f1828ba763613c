* tnti_1: negative ternary inverter, Y = 1 only when A = -1
.SUBCKT tnti_1 A SLEEP_B VGND VNB VPB VPWR Y
*.PININFO A:I SLEEP_B:I VGND:I VNB:I VPB:I VPWR:I Y:O
* pull-down, strong enough to hold Y low from a mid-level input
MMN1 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=1.0
* hvt pull-up, two fingers
MMP1 Y A VPWR VPB pfet_01v8_hvt m=2 w=1.0 l=1.5
* always-on pull-down, off in sleep
MMN2 Y SLEEP_B VGND VNB nfet_01v8 m=1 w=0.42 l=12.0
.ENDS tnti_1
