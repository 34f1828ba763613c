* cell_leakage: supply currents of tpti_1, tnti_1 and tsti_1, awake at each input level and asleep at both rails, and of tdrv_1 at each bit pair
.param vmid={vdd/2}
.option gmin=1e-15 abstol=1e-15 reltol=1e-6

* INPUT LEVELS
Vlow alow 0 0
Vmid amid 0 {vmid}
Vhigh ahigh 0 {vdd}

* SLEEP PINS
* They have sources of their own, so that the supplies below carry only the VPWR and VPB current.
Vgate_low gate_low 0 0
Vgate_high gate_high 0 {vdd}

* ONE SUPPLY PER INSTANCE
Vp1 p1 0 {vdd}
Vp2 p2 0 {vdd}
Vp3 p3 0 {vdd}
Vp4 p4 0 {vdd}
Vp5 p5 0 {vdd}
Vn1 n1 0 {vdd}
Vn2 n2 0 {vdd}
Vn3 n3 0 {vdd}
Vn4 n4 0 {vdd}
Vn5 n5 0 {vdd}
Vs1 s1 0 {vdd}
Vs2 s2 0 {vdd}
Vs3 s3 0 {vdd}
Vs4 s4 0 {vdd}
Vs5 s5 0 {vdd}
Vm1 m1 0 {vmid}
Vm2 m2 0 {vmid}
Vm3 m3 0 {vmid}
Vm4 m4 0 {vmid}
Vm5 m5 0 {vmid}
Vd1 d1 0 {vdd}
Vd2 d2 0 {vdd}
Vd3 d3 0 {vdd}
Vd4 d4 0 {vdd}
Vmd1 md1 0 {vmid}
Vmd2 md2 0 {vmid}
Vmd3 md3 0 {vmid}
Vmd4 md4 0 {vmid}

* TPTI_1 AWAKE, SLEEP LOW (A SLEEP VGND VNB VPB VPWR Y)
Xp1 alow gate_low 0 0 p1 p1 yp1 tpti_1
Xp2 amid gate_low 0 0 p2 p2 yp2 tpti_1
Xp3 ahigh gate_low 0 0 p3 p3 yp3 tpti_1

* TPTI_1 ASLEEP, SLEEP HIGH
Xp4 alow gate_high 0 0 p4 p4 yp4 tpti_1
Xp5 ahigh gate_high 0 0 p5 p5 yp5 tpti_1

* TNTI_1 AWAKE, SLEEP_B HIGH (A SLEEP_B VGND VNB VPB VPWR Y)
Xn1 alow gate_high 0 0 n1 n1 yn1 tnti_1
Xn2 amid gate_high 0 0 n2 n2 yn2 tnti_1
Xn3 ahigh gate_high 0 0 n3 n3 yn3 tnti_1

* TNTI_1 ASLEEP, SLEEP_B LOW
Xn4 alow gate_low 0 0 n4 n4 yn4 tnti_1
Xn5 ahigh gate_low 0 0 n5 n5 yn5 tnti_1

* TSTI_1 AWAKE (A SLEEP SLEEP_B VGND VMID VNB VPB VPWR Y)
Xs1 alow gate_low gate_high 0 m1 0 s1 s1 ys1 tsti_1
Xs2 amid gate_low gate_high 0 m2 0 s2 s2 ys2 tsti_1
Xs3 ahigh gate_low gate_high 0 m3 0 s3 s3 ys3 tsti_1

* TSTI_1 ASLEEP
Xs4 alow gate_high gate_low 0 m4 0 s4 s4 ys4 tsti_1
Xs5 ahigh gate_high gate_low 0 m5 0 s5 s5 ys5 tsti_1

* TDRV_1 AT EACH BIT PAIR (N P VGND VMID VNB VPB VPWR Y)
* -1 is (P, N) = (1, 1), 0 is (1, 0), +1 is (0, 0), and (0, 1) is the illegal pair of a tdff2_1 at power-up.
Xd1 gate_high gate_high 0 md1 0 d1 d1 yd1 tdrv_1
Xd2 gate_low gate_high 0 md2 0 d2 d2 yd2 tdrv_1
Xd3 gate_low gate_low 0 md3 0 d3 d3 yd3 tdrv_1
Xd4 gate_high gate_low 0 md4 0 d4 d4 yd4 tdrv_1

* The fight figures repeat the awake current at the rail where the always-on device works against the
* inverter (tpti_1 at +1, tnti_1 at -1) in uA, with the output voltage that biases that device. The
* transmission gate of tsti_1 fights at both rails: with A at -1 it carries current from Y into VMID, read at
* VPWR, and with A at +1 from VMID into Y, read at VMID. A VMID figure is the current through the VMID pin,
* counted positive in the direction that the gate carries it awake at that rail. signoff prints at most 30 figures
* of a bench, so only these are reported. The VMID figures of tdrv_1 are the
* size of the current through its VMID pin, whose direction changes between corners at these levels.
.control
op
let tpti_low_pa = -i(vp1) * 1e12
let tpti_mid_pa = -i(vp2) * 1e12
let tpti_high_pa = -i(vp3) * 1e12
let tpti_sleep_low_pa = -i(vp4) * 1e12
let tpti_sleep_high_pa = -i(vp5) * 1e12
let tnti_low_pa = -i(vn1) * 1e12
let tnti_mid_pa = -i(vn2) * 1e12
let tnti_high_pa = -i(vn3) * 1e12
let tnti_sleep_low_pa = -i(vn4) * 1e12
let tnti_sleep_high_pa = -i(vn5) * 1e12
let tpti_fight_ua = -i(vp3) * 1e6
let tnti_fight_ua = -i(vn1) * 1e6
let tsti_mid_pa = -i(vs2) * 1e12
let tsti_sleep_low_pa = -i(vs4) * 1e12
let tsti_sleep_high_pa = -i(vs5) * 1e12
let tsti_sleep_high_vmid_pa = -i(vm5) * 1e12
let tsti_fight_low_ua = -i(vs1) * 1e6
let tsti_fight_high_ua = -i(vm3) * 1e6
let tsti_fight_low_y_v = v(ys1)
let tsti_fight_high_y_v = v(ys3)
let tdrv_low_pa = -i(vd1) * 1e12
let tdrv_mid_pa = -i(vd2) * 1e12
let tdrv_high_pa = -i(vd3) * 1e12
let tdrv_illegal_pa = -i(vd4) * 1e12
let tdrv_low_vmid_pa = abs(i(vmd1)) * 1e12
let tdrv_mid_vmid_pa = abs(i(vmd2)) * 1e12
let tdrv_high_vmid_pa = abs(i(vmd3)) * 1e12
let tdrv_illegal_vmid_pa = abs(i(vmd4)) * 1e12
let tpti_fight_y_v = v(yp3)
let tnti_fight_y_v = v(yn1)
echo "tpti_low_pa = $&tpti_low_pa"
echo "tpti_mid_pa = $&tpti_mid_pa"
echo "tpti_high_pa = $&tpti_high_pa"
echo "tpti_sleep_low_pa = $&tpti_sleep_low_pa"
echo "tpti_sleep_high_pa = $&tpti_sleep_high_pa"
echo "tnti_low_pa = $&tnti_low_pa"
echo "tnti_mid_pa = $&tnti_mid_pa"
echo "tnti_high_pa = $&tnti_high_pa"
echo "tnti_sleep_low_pa = $&tnti_sleep_low_pa"
echo "tnti_sleep_high_pa = $&tnti_sleep_high_pa"
echo "tpti_fight_ua = $&tpti_fight_ua"
echo "tnti_fight_ua = $&tnti_fight_ua"
echo "tsti_mid_pa = $&tsti_mid_pa"
echo "tsti_sleep_low_pa = $&tsti_sleep_low_pa"
echo "tsti_sleep_high_pa = $&tsti_sleep_high_pa"
echo "tsti_sleep_high_vmid_pa = $&tsti_sleep_high_vmid_pa"
echo "tsti_fight_low_ua = $&tsti_fight_low_ua"
echo "tsti_fight_high_ua = $&tsti_fight_high_ua"
echo "tsti_fight_low_y_v = $&tsti_fight_low_y_v"
echo "tsti_fight_high_y_v = $&tsti_fight_high_y_v"
echo "tdrv_low_pa = $&tdrv_low_pa"
echo "tdrv_mid_pa = $&tdrv_mid_pa"
echo "tdrv_high_pa = $&tdrv_high_pa"
echo "tdrv_illegal_pa = $&tdrv_illegal_pa"
echo "tdrv_low_vmid_pa = $&tdrv_low_vmid_pa"
echo "tdrv_mid_vmid_pa = $&tdrv_mid_vmid_pa"
echo "tdrv_high_vmid_pa = $&tdrv_high_vmid_pa"
echo "tdrv_illegal_vmid_pa = $&tdrv_illegal_vmid_pa"
echo "tpti_fight_y_v = $&tpti_fight_y_v"
echo "tnti_fight_y_v = $&tnti_fight_y_v"
.endc
.end
