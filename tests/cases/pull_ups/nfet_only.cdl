* no pfet at all
.SUBCKT pull_down A VGND VNB Y
MMN1 Y A VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
.ENDS pull_down
