* mid_timing: tdrv_1 into the mid bin from each rail at the maximum load on Q, and the hold path from a tdff2_1 clock edge through tdrv_1 and a decoder pair to the D pins of a tdff2_1
.param vmid={vdd/2}
.param qload=50f

* SUPPLIES
Vdd vpwr 0 {vdd}
Vmid vmid 0 {vmid}

* TDRV_1 FROM EACH RAIL (N P VGND VMID VNB VPB VPWR Y)
* (P, N) moves from (0, 0) or (1, 1) to (1, 0) at 1 ns, with a 0.204 ns ramp (0.1225 ns from 20 to 80 %).
Vrise_p rise_p 0 PWL(0 0 1n 0 1.204n {vdd})
Vfall_n fall_n 0 PWL(0 {vdd} 1n {vdd} 1.204n 0)
Xhigh 0 rise_p 0 vmid 0 vpwr vpwr y_high tdrv_1
Xlow fall_n vpwr 0 vmid 0 vpwr vpwr y_low tdrv_1
Chigh y_high 0 {qload}
Clow y_low 0 {qload}

* HOLD PATH
* CLK stores the old pair at 1 ns and the new one at 6 ns, the measured edge. Each chain runs one change of the
* stored trit: a source tdff2_1 (CLK D0 D1 Q0 Q1 VGND VNB VPB VPWR) holds P on Q0 and N on Q1, tdrv_1 drives
* the trit, and tpti_1 and tnti_1 decode it into the D pins of a sink tdff2_1 whose clock stays low. The A pins of
* the decoder pair take 31 fF of the maximum load (11.4 and 19.2 fF in the ss Liberty), and Cq adds the rest.
Vclk clk 0 PWL(0 0 1n 0 1.204n {vdd} 3n {vdd} 3.204n 0 6n 0 6.204n {vdd} 8n {vdd} 8.204n 0)
Vlow low 0 0
Vhigh high 0 {vdd}
Vto_high to_high 0 PWL(0 0 4n 0 4.204n {vdd})
Vto_low to_low 0 PWL(0 {vdd} 4n {vdd} 4.204n 0)

.subckt chain p_old_new n_old_new clk vmid vpwr q p_bit n_bit
Xsource clk p_old_new n_old_new p_stored n_stored 0 0 vpwr vpwr tdff2_1
Xdrive n_stored p_stored 0 vmid 0 vpwr vpwr q tdrv_1
Cq q 0 {qload - 31e-15}
Xpti q 0 0 0 vpwr vpwr p_bit tpti_1
Xnti q vpwr 0 0 vpwr vpwr n_bit tnti_1
Xsink 0 p_bit n_bit sink_q0 sink_q1 0 0 vpwr vpwr tdff2_1
.ends chain

* one chain per change; D0 carries P and D1 carries N, (0, 0) is +1, (1, 0) is 0 and (1, 1) is -1
Xhigh_to_mid to_high low clk vmid vpwr q_high_to_mid p_high_to_mid n_high_to_mid chain
Xlow_to_mid high to_low clk vmid vpwr q_low_to_mid p_low_to_mid n_low_to_mid chain
Xmid_to_high to_low low clk vmid vpwr q_mid_to_high p_mid_to_high n_mid_to_high chain
Xmid_to_low high to_high clk vmid vpwr q_mid_to_low p_mid_to_low n_mid_to_low chain
Xhigh_to_low to_high to_high clk vmid vpwr q_high_to_low p_high_to_low n_high_to_low chain
Xlow_to_high to_low to_low clk vmid vpwr q_low_to_high p_low_to_high n_low_to_high chain

.tran 5p 16n

* Vector names go into the first line of the file, and the post script finds its columns by name.
.control
set wr_vecnames
set wr_singlescale
run
wrdata mid_timing.txt v(y_high) v(y_low) v(clk) v(q_high_to_mid) v(p_high_to_mid) v(n_high_to_mid) v(q_low_to_mid) v(p_low_to_mid) v(n_low_to_mid) v(q_mid_to_high) v(p_mid_to_high) v(n_mid_to_high) v(q_mid_to_low) v(p_mid_to_low) v(n_mid_to_low) v(q_high_to_low) v(p_high_to_low) v(n_high_to_low) v(q_low_to_high) v(p_low_to_high) v(n_low_to_high)
.endc
.end
