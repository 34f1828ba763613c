* Bit pair driver on level-1 models: each rail device is a stack of two, so only a pair that agrees reaches Y
.subckt pair_level1 N P VGND VMID VNB VPB VPWR Y
M0 up P VPWR VPB pch w=2u l=0.2u
M1 Y N up VPB pch w=2u l=0.2u
M2 down N VGND VNB nch w=1u l=0.2u
M3 Y P down VNB nch w=1u l=0.2u
R0 Y VMID 1e9
* level-1 devices carry no junction charge, so the inner nodes get some
C0 up VGND 0.5f
C1 down VGND 0.5f
.model nch nmos level=1 vto=0.5 kp=200u tox=4n
.model pch pmos level=1 vto=-0.5 kp=100u tox=4n
.ends pair_level1
