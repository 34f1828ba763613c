* swing: tsti_1 and tdrv_1 outputs settling into the mid band and out to each rail, 5 fF on tsti_1 and 50 fF on tdrv_1
.param vmid={vdd/2}

* SUPPLIES
Vdd vpwr 0 {vdd}
Vmid vmid 0 {vmid}

* INPUT STEPS
* up: A from -1 to 0 at 1 ns and to +1 at 21 ns. down: from +1 to 0 and to -1. Edges 100 ps.
* A holds each level for 20 ns because the post script reads Y from 10 ns after a step.
Vtsti_up a_tsti_up 0 PWL(0 0 1n 0 1.1n {vmid} 21n {vmid} 21.1n {vdd})
Vtsti_down a_tsti_down 0 PWL(0 {vdd} 1n {vdd} 1.1n {vmid} 21n {vmid} 21.1n 0)

* CELLS, AWAKE (A SLEEP SLEEP_B VGND VMID VNB VPB VPWR Y)
Xtsti_up a_tsti_up 0 vpwr 0 vmid 0 vpwr vpwr y_tsti_up tsti_1
Xtsti_down a_tsti_down 0 vpwr 0 vmid 0 vpwr vpwr y_tsti_down tsti_1

* TDRV_1 STEPS (N P VGND VMID VNB VPB VPWR Y)
* up: the stored trit from -1 to 0 at 1 ns and to +1 at 21 ns, down: from +1 to 0 and to -1. a_tdrv_* is (P + N) / 2,
* the trit whose inverse the pair stands for, so that the post script reads each step as it does for tsti_1.
Vtdrv_up_p p_up 0 PWL(0 {vdd} 21n {vdd} 21.1n 0)
Vtdrv_up_n n_up 0 PWL(0 {vdd} 1n {vdd} 1.1n 0)
Vtdrv_down_p p_down 0 PWL(0 0 1n 0 1.1n {vdd})
Vtdrv_down_n n_down 0 PWL(0 0 21n 0 21.1n {vdd})
Btdrv_up a_tdrv_up 0 V={(v(p_up) + v(n_up)) / 2}
Btdrv_down a_tdrv_down 0 V={(v(p_down) + v(n_down)) / 2}
Xtdrv_up n_up p_up 0 vmid 0 vpwr vpwr y_tdrv_up tdrv_1
Xtdrv_down n_down p_down 0 vmid 0 vpwr vpwr y_tdrv_down tdrv_1

* LOAD
* tdrv_1 carries the maximum load on Q of the specification.
Ctsti_up y_tsti_up 0 5f
Ctsti_down y_tsti_down 0 5f
Ctdrv_up y_tdrv_up 0 50f
Ctdrv_down y_tdrv_down 0 50f

.tran 10p 41n

.control
set wr_vecnames
set wr_singlescale
run
wrdata swing.txt v(a_tsti_up) v(y_tsti_up) v(a_tsti_down) v(y_tsti_down) v(a_tdrv_up) v(y_tdrv_up) v(a_tdrv_down) v(y_tdrv_down)
.endc
.end
