* levels: every trit cell at every input level, awake and asleep, with the decoder sweeps that set the output bins
.param vmid={vdd/2}

* SUPPLIES
Vdd vpwr 0 {vdd}
Vmid vmid 0 {vmid}
Vsweep sweep 0 0

* DECODER SWEEPS, AWAKE (A SLEEP VGND VNB VPB VPWR Y, tnti_1 with SLEEP_B)
Xsweep_tpti_1 sweep 0 0 0 vpwr vpwr sweep_tpti_1 tpti_1
Xsweep_tnti_1 sweep vpwr 0 0 vpwr vpwr sweep_tnti_1 tnti_1

* DECODERS AWAKE, SLEEP LOW AND SLEEP_B HIGH
Xtpti_1_low_awake 0 0 0 0 vpwr vpwr y_tpti_1_low_awake tpti_1
Xtpti_1_mid_awake vmid 0 0 0 vpwr vpwr y_tpti_1_mid_awake tpti_1
Xtpti_1_high_awake vpwr 0 0 0 vpwr vpwr y_tpti_1_high_awake tpti_1
Xtnti_1_low_awake 0 vpwr 0 0 vpwr vpwr y_tnti_1_low_awake tnti_1
Xtnti_1_mid_awake vmid vpwr 0 0 vpwr vpwr y_tnti_1_mid_awake tnti_1
Xtnti_1_high_awake vpwr vpwr 0 0 vpwr vpwr y_tnti_1_high_awake tnti_1

* DECODERS ASLEEP AT THE RAILS, SLEEP HIGH AND SLEEP_B LOW
Xtpti_1_low_asleep 0 vpwr 0 0 vpwr vpwr y_tpti_1_low_asleep tpti_1
Xtpti_1_high_asleep vpwr vpwr 0 0 vpwr vpwr y_tpti_1_high_asleep tpti_1
Xtnti_1_low_asleep 0 0 0 0 vpwr vpwr y_tnti_1_low_asleep tnti_1
Xtnti_1_high_asleep vpwr 0 0 0 vpwr vpwr y_tnti_1_high_asleep tnti_1

* TSTI_1 AWAKE AND ASLEEP AT THE RAILS (A SLEEP SLEEP_B VGND VMID VNB VPB VPWR Y)
Xtsti_1_low_awake 0 0 vpwr 0 vmid 0 vpwr vpwr y_tsti_1_low_awake tsti_1
Xtsti_1_mid_awake vmid 0 vpwr 0 vmid 0 vpwr vpwr y_tsti_1_mid_awake tsti_1
Xtsti_1_high_awake vpwr 0 vpwr 0 vmid 0 vpwr vpwr y_tsti_1_high_awake tsti_1
Xtsti_1_low_asleep 0 vpwr 0 0 vmid 0 vpwr vpwr y_tsti_1_low_asleep tsti_1
Xtsti_1_high_asleep vpwr vpwr 0 0 vmid 0 vpwr vpwr y_tsti_1_high_asleep tsti_1

* TDRV_1 AT EVERY BIT PAIR, THE ILLEGAL (P, N) = (0, 1) INCLUDED (N P VGND VMID VNB VPB VPWR Y)
Xtdrv_1_n0_p0 0 0 0 vmid 0 vpwr vpwr y_tdrv_1_n0_p0 tdrv_1
Xtdrv_1_n0_p1 0 vpwr 0 vmid 0 vpwr vpwr y_tdrv_1_n0_p1 tdrv_1
Xtdrv_1_n1_p0 vpwr 0 0 vmid 0 vpwr vpwr y_tdrv_1_n1_p0 tdrv_1
Xtdrv_1_n1_p1 vpwr vpwr 0 vmid 0 vpwr vpwr y_tdrv_1_n1_p1 tdrv_1

.dc Vsweep 0 {vdd} 0.001

* Vector names go into the first line of each file, and the post script finds its columns by name.
.control
set wr_vecnames
set wr_singlescale
run
wrdata levels_sweep.txt v(sweep_tpti_1) v(sweep_tnti_1)
op
wrdata levels_op.txt v(y_tpti_1_low_awake) v(y_tpti_1_mid_awake) v(y_tpti_1_high_awake) v(y_tnti_1_low_awake) v(y_tnti_1_mid_awake) v(y_tnti_1_high_awake) v(y_tpti_1_low_asleep) v(y_tpti_1_high_asleep) v(y_tnti_1_low_asleep) v(y_tnti_1_high_asleep) v(y_tsti_1_low_awake) v(y_tsti_1_mid_awake) v(y_tsti_1_high_awake) v(y_tsti_1_low_asleep) v(y_tsti_1_high_asleep) v(y_tdrv_1_n0_p0) v(y_tdrv_1_n0_p1) v(y_tdrv_1_n1_p0) v(y_tdrv_1_n1_p1)
.endc
.end
