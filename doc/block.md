# Routed block

tritbank_block is the first placed and routed block of the library. It holds four trit register slices and uses every row cell drawn so far. In slices 0 to 2 a trit port drives a tpti_1 and a tnti_1, whose P and N bits are stored in a tdff2_1 (D0 = P, D1 = N), and a tdrv_1 turns the stored pair back into a trit port. Slice 3 takes its trit from a tsti_1, so one trit net runs from cell to cell. The netlist is structural (`block/tritbank_block.v`) and enters ORFS as SYNTH_NETLIST_FILES, so synthesis leaves it alone.

| port | direction | kind | function |
|---|---|---|---|
| clk | input | binary | rising edge stores every slice |
| sleep | input | binary | SLEEP of every tpti_1 and of tsti_1 |
| sleep_b | input | binary | SLEEP_B of every tnti_1 and of tsti_1 |
| trit_in[2:0] | input | trit | trits of slices 0 to 2 |
| trit_neg | input | trit | trit of slice 3, inverted by tsti_1 |
| q[3:0] | output | trit | stored trits, from tdrv_1 |
| VDD, VSS, VMID | inout | supply | met5 pins of the grid |

## Flow

`make block` runs ORFS from `$FLOW_HOME` on the sky130hd platform in `build/block`, a run folder of its own that is emptied first. Our LEF (`lef/tritbank.lef`), tt Liberty and the cell GDS from `make gds` are added to the platform's views, and the platform's GDS merge writes our cells' layout into `6_final.gds`. After the flow, `block/ss_timing.tcl` times the routed netlist at ss and `block/final_pg.tcl` writes `build/block/final_pg.v`, the final netlist with its supply pins, for the trit-net check. The flow's own `make lvs` fails as installed and is not used. The routed DRC and LVS are judged by the routed check of `signoff`.

The die is 50 by 48 um with a core of 39.56 by 35.36 um (13 rows). Our steps enter the flow through its hooks:

| hook | script | does |
|---|---|---|
| PRE_FLOORPLAN_TCL | `block/keep_trit.tcl` | joins the supplies, then sets dont_touch on trit nets and their cells |
| TAPCELL_TCL | `block/taps.tcl` | places taps by `tritbank/taps.py` |
| PDN_TCL | `block/pdn.tcl` | grid with VMID as a secondary supply |
| POST_PDN_TCL | `block/vmid_rails.tcl` | VMID stripes, met2 rails and via stacks |

## Trit nets

No kit cell may sit on a trit net, because a kit buffer turns a mid level into a rail level and every sign-off check would still pass. The trit pins come from the catalog (A of tpti_1 and tnti_1, A and Y of tsti_1, Y of tdrv_1). What each flow step does to them:

- Port buffering is switched off (DONT_BUFFER_PORTS = 1).
- repair_design, repair_timing and the buffer removal before global placement have no switch of their own. They are kept off by dont_touch on every trit net (9 nets) and every instance with a trit pin (13 instances), set before the floorplan. The marks are stored in the database and hold in every later stage.
- tdff2_1 has only binary pins and stays free, because clock tree synthesis must reconnect every clock sink and a dont_touch sink stops it. CTS added 3 sky130_fd_sc_hd__clkbuf_4 on the clock.
- repair_design added 3 kit delay buffers (sky130_fd_sc_hd__clkdlybuf4s50_1) on the decoder outputs p_bit[0] and p_bit[2], two of them in a row on p_bit[2], between a decoder and its flip-flop. Those nets are binary. tpti_1 may drive only 7.15 fF (its max_capacitance) and tnti_1 9.41 fF, and a tdff2_1 D pin is 5.08 fF, so a routed decoder output is close to its limit.
- Antenna repair is kept. It found no violation after global or detailed routing, so no diode was placed. A diode on a trit net would be a kit cell there and the trit-net check would fail.

The global connections must come before dont_touch, because `global_connect` skips marked instances. `keep_trit.tcl` therefore joins VPWR, VPB, VGND, VNB and VMID of every cell first.

## VMID

VMID is a power net joined to the VMID pins of tsti_1 and the four tdrv_1 by a global connection. pdngen draws it on met4 and met5 as a secondary supply beside VDD and VSS (stripes 1.6 um wide, VDD, VSS and VMID 5.6 um apart, repeated every 20 um) and makes its met5 pins. pdngen cannot draw the rail in the rows, because met2 is vertical in the technology LEF and followpins lie only on the row edges. It also cuts the VMID stripes on met4 back to their met5 crossings, since no VMID pin lies under them.

`vmid_rails.tcl` therefore runs after pdngen and draws:

- a met2 rail 0.26 um wide at row y + 1.36 um in every row, which lies on the met2 VMID strap of tsti_1 and tdrv_1 in either row orientation,
- each VMID stripe on met4 again over the full height of the rows,
- a stack of 4 via2 and 4 via3 where a rail crosses a VMID stripe, under one met2 pad and one met3 pad of 1.6 by 0.4 um.

A pad per via leaves gaps under the metal spacing rules. An earlier probe with one pad per via had 756 KLayout errors (m2.2, m3.2, m3.6). The block has 13 rails, 2 VMID stripes and 26 stacks.

## Taps

Our cells are tapless. `tritbank/taps.py` puts a sky130_fd_sc_hd__tapvpwrvgnd_1 at each end of every row and spaces the others evenly on the site grid, so that no point of a row lies more than 10 um from a tap centre. It checks every row against that limit and fails on a row it cannot read or tap. The platform's tapcell is not used, since it leaves the row ends without a tap. The block has 39 taps, 3 in each of its 13 rows.

## Clock and timing

The clock period is 5 ns. Liberty times rail-to-rail edges only, so the 5 ns period covers rail-to-rail changes. At ss a change of trit_neg into 0 fails at this period, because tsti_1 enters the mid bin only after 6.7 ns there. The slowest rail-to-rail register input at ss from the committed Liberty runs from trit_neg through tsti_1 and tnti_1 into tdff2_1, with 1 ns of input delay:

| part | ss |
|---|---|
| input delay | 1.00 ns |
| tsti_1 fall, A to Y | 0.57 ns |
| tnti_1 rise, A to Y | 2.13 ns |
| tdff2_1 setup at a 1.14 ns D slew | -0.32 ns |
| total | 3.38 ns |

These come from OpenSTA on the netlist with the ss Liberty, before placement. Each trit input changes with a 0.1225 ns edge (20 to 80 %) whose midpoint comes 1 ns after the clock edge. A slower source into VMID, such as a tdrv_1 clocked by the same edge, is not covered. The q ports move into the mid level more slowly than Liberty shows: at ss, tdrv_1 takes 2.5 ns to settle in the mid bin at 50 fF (mid_timing bench), which with 1.0 ns of clock-to-Q and 1 ns of output delay still fits the 5 ns period. The macro's hold path ends at a flip-flop, and the specification sets its clock period to 6 ns (section Mid-level timing). The outputs have 1 ns of output delay and 7.07 fF of load.

## Results

The figures come from one `make block` with JOBS=4, not pinned and beside other runs, with tnti_1 as redrawn for the least sleep leakage (31 sites), tsti_1 with its SLEEP and SLEEP_B pins, which the block's sleep and sleep_b ports drive, and a tdrv_1 in every slice. The routed check of `signoff run signoff/tritbank.toml` passed on that run's `6_final.odb` and `6_final.gds` (DRC in Magic and KLayout, LVS), and `make deck` found no error in its GDS. The router's choice of buffers on the decoder outputs differs from run to run.

| cell | count | area (um2) |
|---|---|---|
| tpti_1 | 4 | 95.09 |
| tnti_1 | 4 | 155.15 |
| tsti_1 | 1 | 17.52 |
| tdff2_1 | 4 | 145.14 |
| tdrv_1 | 4 | 110.11 |
| sky130_fd_sc_hd__clkbuf_4 | 3 | 22.52 |
| sky130_fd_sc_hd__clkdlybuf4s50_1 | 3 | 30.03 |
| sky130_fd_sc_hd__tapvpwrvgnd_1 | 39 | 48.80 |
| total without fill | 62 | 624.3 |

| figure | value |
|---|---|
| core area | 1398.8 um2 |
| utilisation | 45 % |
| worst setup slack, tt (flow) | 2.36 ns |
| worst hold slack, tt (flow) | 0.74 ns |
| worst setup slack, ss (`ss_timing.tcl`) | 1.26 ns |
| worst hold slack, ss | 0.51 ns |
| setup and hold violations, tt | 0 |
| detailed routing | 0 violations after 5 iterations (22 after the first) |
| routed wire | 595 um, 215 vias |
| flow time, JOBS=4 | 81 s |

The ss figures use the ss Liberty of the kit and of our cells with the SPEF of the flow's own extraction, so the wires are not at ss. The worst setup path at ss runs from trit_neg through tsti_1, whose load is now the larger A pins of the redrawn tnti_1, to store3 through the delay buffer on n_bit[3].

The first run of this block, with the tnti_1 of 17 sites, had 30 % utilisation, 1.62 ns of setup slack at ss and one delay buffer, and routed in 3 iterations and 84 s pinned to two cores (`taskset -c 4,5`).

## Congestion in rows with VMID rails

Each rail crosses its row on met2, the vertical layer, so no met2 wire passes a rail. We ran `global_route` on the CTS database of the same run twice, once as built and once with the 13 rails removed:

| layer | resource with rails | without rails | demand with rails | without rails |
|---|---|---|---|---|
| met1 | 473 | 473 | 21 | 17 |
| met2 | 85 | 320 | 4 | 18 |
| met3 | 280 | 280 | 17 | 17 |
| met4 | 145 | 145 | 21 | 7 |

The rails take 73 % of the met2 capacity, and the wires that would cross a row on met2 climb to met4. The global route grows from 690 to 738 um. There is no overflow on any layer at 30 % utilisation. A denser block will have to place its vertical wiring on met4.

## tdff2_1 pins

The D straps of tdff2_1 join the nfet and pfet contacts of D on met1, but only the li1 contacts are labelled, so the LEF puts the straps under OBS. Between the top strap pad, the next met1 pad and the VPWR rail, the router then has a pocket of 0.29 um in which to reach D, the width of one mcon pad. With the straps under OBS, `make block` on two cores took 861 s, 778 s of it in detailed routing, which stopped at its limit of 20 iterations with 8 violations at D pins (met1 spacing to the straps, and 2 wires across the VPWR rail). The routed check failed on that layout (m1.2 in Magic and KLayout, and LVS).

With the D strap labelled as a met1 pin in the generator, the LEF writer makes the strap part of the D pin, the router lands on it directly and the block routes clean in 3 iterations. The layout changes only by the label and its pin shape, and drc, lvs, pex, lef, abutment and original passed on the rebuilt cell. The iteration limit is now 10, which bounds a run that cannot converge.

## Not done

- No path of the block itself is timed into the mid level. The settling of the q ports is that of the mid_timing bench's lone tdrv_1 at 50 fF.
- At ss a change of trit_neg into 0 fails at the 5 ns period, because tsti_1 enters the mid bin only after 6.7 ns there.
- The block is timed at ss only after routing and with tt wires. The flow itself times at tt.
- The flow's `make lvs` and KLayout DRC are not run. `signoff` judges the routed layout.
