* tpti_1: positive ternary inverter, Y = 1 unless A = +1
.SUBCKT tpti_1 A SLEEP VGND VNB VPB VPWR Y
*.PININFO A:I SLEEP:I VGND:I VNB:I VPB:I VPWR:I Y:O
* lvt pull-up, two fingers, so that the switch point clears the mid level
MMP1 Y A VPWR VPB pfet_01v8_lvt m=2 w=0.42 l=0.35
* long pull-down
MMN1 Y A VGND VNB nfet_01v8 m=1 w=0.42 l=3.0
* always-on pull-up, off in sleep
MMP2 Y SLEEP VPWR VPB pfet_01v8_hvt m=1 w=0.42 l=5.0
.ENDS tpti_1
