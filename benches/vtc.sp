* vtc: DC transfer curves of tpti_1, tnti_1, tsti_1 and sky130_fd_sc_hd__inv_1 on one sweep
Vdd vpwr 0 {vdd}
Vmid vmid 0 {vdd/2}
Vin a 0 0

* CELLS, AWAKE (A SLEEP VGND VNB VPB VPWR Y, tnti_1 with SLEEP_B, tsti_1 with SLEEP, SLEEP_B and VMID)
Xpti a 0 0 0 vpwr vpwr ypti tpti_1
Xnti a vpwr 0 0 vpwr vpwr ynti tnti_1
Xsti a 0 vpwr 0 vmid 0 vpwr vpwr ysti tsti_1
Xinv a 0 0 vpwr vpwr yinv sky130_fd_sc_hd__inv_1

.dc Vin 0 {vdd} 0.001

.control
run
wrdata vtc.txt v(ypti) v(ynti) v(ysti) v(yinv)
.endc
.end
