* swing: tsti_1 output settling into the mid band and out to each rail, 5 fF on Y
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

* LOAD
Ctsti_up y_tsti_up 0 5f
Ctsti_down y_tsti_down 0 5f

.tran 10p 41n

.control
set wr_vecnames
set wr_singlescale
run
wrdata swing.txt v(a_tsti_up) v(y_tsti_up) v(a_tsti_down) v(y_tsti_down)
.endc
.end
