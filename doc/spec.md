# Tritbank specification

Tritbank is a library of ternary standard cells for sky130A, drawn on the sky130_fd_sc_hd row, and an 8-trit register macro built from them. The user is a research group that wants the ternary storage macro with the least sleep leakage for a shuttle run, so leakage at the rails comes first and area second.

## Levels and corners

A trit is one wire at one of three levels. VMID is an external supply held at VPWR/2 at every corner.

| trit | level | tt | ss |
|---|---|---|---|
| -1 | VGND | 0 V | 0 V |
| 0 | VMID | 0.90 V | 0.80 V |
| +1 | VPWR | 1.80 V | 1.60 V |

| corner | models | VPWR | temperature | Liberty |
|---|---|---|---|---|
| tt | tt | 1.80 V | 25 C | `lib/tritbank__tt_025C_1v80.lib` |
| ss | ss | 1.60 V | 100 C | `lib/tritbank__ss_100C_1v60.lib` |

The library is specified at these two corners only. With slow models at 1.60 V and 25 C the mid levels of tdrv_1 and tsti_1 fail, and with fast models at 1.80 V and 100 C the mid level of tsti_1 falls outside the mid bin.

Four skew corners run the kit's sections sf and fs at the VPWR and temperature of both signed-off corners, and are studied for thresholds but not signed off (section Skew corners). All simulations use the kit's combined models (`libs.tech/combined/sky130.lib.spice`).

Inside the logic a trit travels as its bit pair, P (trit is not +1) and N (trit is -1). The pair (P, N) = (0, 1) is illegal.

## Noise margins and bins

A decoder's transfer curve is swept from 0 to VPWR. VIL and VIH are the input voltages at the two unity-gain points (dVout/dVin = -1) around the transition. Each margin is measured against the nominal input level on its side.

| cell | low margin | high margin | limit |
|---|---|---|---|
| tpti | VIL - VMID | VPWR - VIH | each at least 0.1 VPWR |
| tnti | VIL - 0 | VMID - VIH | each at least 0.1 VPWR |
| tsti | VIL - 0 | VPWR - VIH | each at least 0.1 VPWR |

tsti also has a mid margin: the distance from VMID to the nearer unity-gain point, taken as negative when VMID lies between VIL and VIH, where a mid input is not restored. Its limit is also 0.1 VPWR.

A decoder output must also sit within 10 % of a rail at each nominal input, which is the tolerance of the logic check of `signoff`.

The bins of a trit output are set together with the margins, so that any level a bench accepts is read the same way by every decoder. The plan's rail bins (-1 below 0.3 VPWR, +1 above 0.7 VPWR) are too wide (second review of the plan, case 3): a +1 at 1.30 V passes such a bin but lies below the VIH of a tpti. The levels bench therefore sets the bins at each corner from the decoders it sweeps itself, awake:

| bin | range |
|---|---|
| -1 | below the worst tnti VIL minus 0.1 VPWR |
| 0 | VMID +- 0.1 VPWR |
| +1 | above the worst tpti VIH plus 0.1 VPWR |

A value between bins is read as no level. At tt this gives -1 below 0.172 V and +1 above 1.639 V, and at ss -1 below 0.174 V and +1 above 1.460 V. These come from the post script's functions (`tritbank/levels.py`) on the runs of `signoff sim signoff/tritbank.toml levels`, with Verilog models that `tritbank.verilog` wrote from the catalog into a scratch folder, because the committed models of tpti_1 and tnti_1 do not have their sleep pins yet and the post script stops at them. Every output landed in the bin of its model at tt and ss.

Every trit cell runs at each level of its trit inputs. A decoder also runs asleep with A at each rail, and the Verilog comparison drives its sleep pin as the deck does:

| pin | awake | asleep |
|---|---|---|
| SLEEP (tpti_1) | 0 | 1 |
| SLEEP_B (tnti_1) | 1 | 0 |

A sleep pin is a binary input and is never swept over the trit levels.

The mid bin's half-width plus its margin may not exceed VIL - VMID of the worst tpti, nor VMID - VIH of the worst tnti. With the plan's half-width of 0.1 VPWR this rule is not met. From the same runs, tnti_1 leaves 0.055 V (0.031 VPWR) between its VIH and the bottom of the mid bin at tt and 0.039 V (0.024 VPWR) at ss, and tpti_1 leaves 0.034 V (0.019 VPWR) at tt and 0.040 V (0.025 VPWR) at ss between the top of the bin and its VIL, where the rule asks for 0.1 VPWR (0.18 V at tt, 0.16 V at ss). The row stands in the pending list. A narrower mid bin would meet it, but tsti_1's mid level does not fit into a bin of half the width.

## Row template

Every cell is 2.72 um high on the unithd site (0.46 um) and abuts sky130_fd_sc_hd. The numbers live in `tritbank/template.py` and are tested against the kit's inv_1 read from the PDK.

| item | value |
|---|---|
| VGND, VPWR rails | met1 0.48 um wide on y = 0 and y = 2.72, li1 band of 0.17 um under each, mcon every site |
| nwell | x from -0.19 to W + 0.19, y from 1.305 to 2.91 |
| nsdm, psdm | y -0.19 to 1.015 and 1.355 to 2.91 |
| hvtp | y 1.25 to 2.72, full width |
| npc | y 0.975 to 1.345, full width, so that neighbours' npc merges |
| gate contacts | licon centred on y = 1.16, inside the npc band |
| areaid.standardc | the cell rectangle |
| signal pins | li1 drawing, li1 pin (67/16) and label |
| VMID pin | met2 strap 0.26 um wide across the cell, centred on y = 1.36, so that flipped rows line up |

Cells are tapless. The kit's sky130_fd_sc_hd__tapvpwrvgnd_1 is placed at each row end and then so that no point of a cell is more than 10 um from a tap, inside the 15 um that sign-off allows. No cell may be wider than 20 um, which the generators enforce.

A pfet of another flavour than hvt needs a window in the hvtp band (lvtn.9, lvtn.4b). A window that reaches the top edge of the row meets the windows of cells in the row above at a corner or within hvtp.1 and hvtp.2, and the abutment check found exactly that in its first run. The window therefore stops 0.38 um (hvtp.1) below the top edge, and the lvt device sits lower in the cell, in a local step of nwell and psdm that keeps lvtn.10 (nwell enclosure of lvtn, 0.38 um) and difftap.9 to the nfet below.

## Own rule deck

Neither kit deck checks every entry of our rule table. The rule test draws each entry at its value and one grid step (5 nm) under it, and the miss list of the rule test (`tests/cases/rule_misses.txt`) names each entry that Magic or the kit's KLayout deck passes one step under. Where both miss an entry, and for hvtp.4, which Magic only sees where hvtp marks a device, we check the rule with a KLayout deck of our own (`tritbank/deck/tritbank.drc`, layers from `tritbank/deck/layers.map`). It runs flat on the top cell. Its values are written in the deck, and the rule test holds each of them to the rule table. A pfet gate is poly over diff inside nwell, and a poly licon is a licon that touches poly but no diff or tap.

| rule | check |
|---|---|
| hvtp.3 | hvtp encloses every pfet gate it touches by 0.18 um |
| hvtp.4 | hvtp keeps 0.18 um from every pfet gate outside it |
| lvtn.4b | lvtn encloses every gate it touches by 0.18 um |
| lvtn.10 | nwell encloses lvtn by 0.38 um, coincident edges exempt |
| licon.15 | npc encloses every poly licon by 0.1 um |
| npc.4 | npc keeps 0.09 um from every gate and does not overlap it |
| nsd.5a, psd.5a | nsdm and psdm enclose their diff by 0.125 um, edges that butt a tap exempt |

The rule test holds the deck to each of its entries at the value and one step under, and to a clean result on the structures of every other entry. `make deck` runs it on every cell, on the abutment array of `signoff run` and on the routed block, and `make test` fails on any error. The runner also fails on a missing layout, layer map or deck, on a report it cannot read and on a KLayout crash. A random fault draw moved the hvtp edge of tsti_1 to 0.175 um from its pull-up's gate, and every other check passed it. The drawn case (`tests/cases/tsti_hvtp4.py`) is flagged by this deck. The deck is a check of our own beside sign-off and does not change its verdict.

## Cells

### tpti_1

| device | model | W/L (um) | role |
|---|---|---|---|
| MP1 | pfet_01v8_lvt | 2 x 0.42/0.35 | pull-up |
| MN1 | nfet_01v8 | 0.42/3 | pull-down |
| MP2 | pfet_01v8_hvt | 0.42/5 | always-on pull-up, gate SLEEP |

The brief asks for a pfet_01v8_hvt pull-up. MP1 is lvt, and the miss is listed (own:pull_up_flavour). With no high-threshold nfet, an hvt tpti can lift its switch point above VMID only with many wide pull-up fingers against a long, weak pull-down, and such a pull-down cannot drive a load. We swept 704 hvt designs at schematic level (`python3 -m tritbank.sizing --sleep --pull-up hvt`, 68 ngspice runs in 690 s on 2 workers): MP1 of 2 to 32 fingers of 1.0/0.15, MN1 0.42/1.5 to 0.42/18, and the always-on lengths of the lvt study. 45 designs meet both margins at tt and ss and 119 meet the drive rule, but none meets both:

| design (MP1, MN1, MP2) | low margin, tt / ss | high margin, tt / ss | worst transition at 7.07 fF, ss | asleep at A = +1, tt |
|---|---|---|---|---|
| tpti_1: lvt 2 x 0.42/0.35, 0.42/3, 0.42/5 | 0.214 / 0.200 V | 0.362 / 0.319 V | 1.348 ns | 6.22 nA |
| best margin within the drive rule: hvt 4 x 1.0/0.15, 0.42/3, 0.42/5 | 0.024 / 0.052 V | 0.664 / 0.559 V | 1.469 ns | 6.8 pA |
| fastest with both margins: hvt 28 x 1.0/0.15, 0.42/10, 0.42/6 | 0.185 / 0.226 V | 0.468 / 0.364 V | 12.6 ns | 43 pA |

The limits are 0.18 V at tt and 0.16 V at ss for each margin and 1.5 ns for the transition, and every figure of the table is at schematic level, where tpti_1 falls in 1.348 ns against 1.489 ns extracted. The lvt pull-up costs sleep leakage: asleep with A at +1, the always-on pfet is off and tpti_1 draws 6.22 nA at tt through MP1, where the hvt designs of the table draw 6.8 and 43 pA. The design review found the same for an hvt tpti (finding 4). The lvt pfet is drawn at 0.42 um per finger, the widest that fits under the closed hvtp window, and two fingers give 0.84 um. The always-on pfet sits in the pfet row beyond the lvt window, under the hvtp band, and its SLEEP contact lies in the npc band under its long gate. The cell is 19 sites (8.74 um, 23.77 um2).

### tnti_1

| device | model | W/L (um) | role |
|---|---|---|---|
| MN1 | nfet_01v8 | 0.65/1.0 | pull-down |
| MP1 | pfet_01v8_hvt | 2 x 1.0/1.5 | pull-up |
| MN2 | nfet_01v8 | 0.42/12 | always-on pull-down, gate SLEEP_B |

The two pull-up fingers alternate VPWR and Y contacts and are joined by a poly bar below their strip, because the 1.0 um strip leaves no room for poly above it. The always-on nfet shares the pull-down's Y contact, on a narrower diffusion whose gate keeps poly.4 from the wider one. Its SLEEP_B contact lies over the long gate, past the last Y contact and the pull-up gates. The generator draws an odd count of pull-down fingers only, because an even count starts the strip on a Y contact whose li column would cross the A pad. The cell is 31 sites (14.26 um, 38.79 um2).

### Choice of the sizes

The schematic-level study `python3 -m tritbank.sizing --sleep` swept 360 tpti and 2,166 tnti designs around the plan's starting points (always-on W/L, pull-down and pull-up sizes and fingers) at tt and ss, and the 1,084 designs that passed there at the four skew points. It made 239 ngspice runs in 2,607 s on 2 workers. Designs were ranked as the brief asks: margins at tt and ss must pass, then the least sleep leakage at the parked rail (A = -1, asleep), then the drive rule (every output transition at most 1.5 ns at 7.07 fF and 0.1225 ns at ss) must pass, then the least area, then the least awake fight current. The leading designs were then drawn, extracted and run, because extraction moves the figures, and the drive rule is judged on the extracted cell.

- tpti: the first-ranked design (the plan's starting point, always-on 0.42/3) met every figure at schematic level but fell 1.609 ns at 7.07 fF at ss after extraction, past max_transition. Extracted, an always-on pfet of 0.42/5 falls in 1.489 ns and one of 0.42/6 in 1.477 ns, with the same sleep leakage, so we took 0.42/5, the smaller of the two. A 0.42/2 pull-down with the 0.42/3 always-on falls in 0.98 ns but leaks 2.54 pA asleep at ss (schematic) against 1.48 pA, which the ranking puts first. The margin to max_transition is thin (11 ps of 1.5 ns, and max_capacitance is 7.15 fF).
- tnti: three designs were drawn besides the earlier cell (a 0.65/0.35 pull-up, a 0.65/0.5 pull-down and a 0.42/6 always-on, 17 sites), each through DRC, LVS, the spec rows and an ss characterisation of its extraction. The table gives the extracted figures, tt / ss.

| design | pull-up, pull-down, always-on | sites | asleep at A = -1 | ss rise at 7.07 fF | high margin, ss | high margin, fs 1.60 V 100 C | A capacitance |
|---|---|---|---|---|---|---|---|
| earlier cell | 0.65/0.35, 0.65/0.5, 0.42/6 | 17 | 0.095 / 4.03 pA | 0.680 ns | 0.164 V | 0.078 V | 4.1 fF |
| study's first | 0.84/0.8, 0.65/1.0, 0.42/12 | 31 | 0.065 / 3.42 pA | 1.523 ns, fails | 0.201 V | 0.140 V | 8.3 fF |
| study's second | 2 x 1.0/1.5, 0.65/1.0, 0.42/8 | 23 | 0.067 / 3.52 pA | 1.259 ns | 0.223 V | 0.164 V | about 20 fF |
| tnti_1 (study's rank 2) | 2 x 1.0/1.5, 0.65/1.0, 0.42/12 | 31 | 0.065 / 3.42 pA | 1.302 ns | 0.199 V | 0.145 V | 19.8 fF |

The study's first design fails the drive rule once extracted. The second meets every skew margin, but its VIL of 0.302 V at tt moves the top of the -1 bin to 0.1225 V, under the 0.1375 V that tsti_1 gives with A at +1, so the signed-off levels row fails at tt. The third design of the ranking has the least sleep leakage of those that pass, equal to the first, and is tnti_1. Against the earlier cell it leaks 15 % less asleep at ss and 31 % less at tt, and its high margin at ss grows from 0.164 to 0.199 V. It costs 14 sites more (82 % more area), about five times the input capacitance on A, twice the SLEEP_B capacitance, and max_capacitance falls from 20.4 to 9.4 fF. The ranking puts sleep leakage ahead of area and says nothing of input capacitance, which the trit net's driver must carry. A compact tnti with the earlier sizes would suit a design that is not sleep-bound, and is not in the library.

Both cells miss a margin at a skew point (section Skew corners).

### Margins after extraction

The vtc bench (`benches/vtc.sp`) sweeps A in 1 mV steps on the extracted netlists, with the decoders awake and sky130_fd_sc_hd__inv_1 on the same sweep. The figures below come from `signoff run signoff/tritbank.toml` (spec) at tt and ss. Each ternary margin is a [[spec]] row at both corners.

| cell | corner | switch point | VIL | VIH | low margin | high margin |
|---|---|---|---|---|---|---|
| tpti_1 | tt | 1.262 V | 1.114 V | 1.438 V | 0.214 V (0.119 VDD) | 0.362 V (0.201 VDD) |
| tpti_1 | ss | 1.131 V | 1.000 V | 1.281 V | 0.200 V (0.125 VDD) | 0.319 V (0.200 VDD) |
| tnti_1 | tt | 0.454 V | 0.387 V | 0.665 V | 0.387 V (0.215 VDD) | 0.235 V (0.131 VDD) |
| tnti_1 | ss | 0.416 V | 0.357 V | 0.601 V | 0.357 V (0.223 VDD) | 0.199 V (0.124 VDD) |
| inv_1 | tt | 0.792 V | 0.696 V | 0.876 V | 0.696 V | 0.924 V |
| inv_1 | ss | 0.730 V | 0.654 V | 0.797 V | 0.654 V | 0.803 V |

The inverter's margins are taken against 0 and VDD. The earlier cells without always-on devices had 0.279 / 0.304 V (tpti_1) and 0.506 / 0.302 V (tnti_1) at tt, so the reference circuits give up margin for the drive and the sleep input.

### Drive

Every output pin carries max_capacitance, the load at which its worst transition over all input slews reaches the library's max_transition (1.5 ns) at ss, found by linear interpolation in the ss tables and written into both Liberty files (`--drive-from`). A cell whose transition passes max_transition at the lightest load fails the build. At 7.07 fF and 0.1225 ns at ss the slowest transitions are the fall of tpti_1 (1.489 ns) and the rise of tnti_1 (1.302 ns), from the committed Liberty.

| cell | output | max_capacitance (fF) |
|---|---|---|
| tpti_1 | Y | 7.15 |
| tnti_1 | Y | 9.41 |
| tsti_1 | Y | 55.8 |
| tdff2_1 | Q0, Q1 | 37.3 |
| tdrv_1 | Y | 72.6 |

Every cell has a cell_footprint of its own family (tritbank__tpti, tritbank__tnti, ...), so the resizer no longer takes tnti_1 for tpti_1.

### tsti_1

| device | model | W/L (um) | role |
|---|---|---|---|
| MP1 | pfet_01v8 | 0.55/0.15 | inverter pull-up |
| MN1 | nfet_01v8 | 0.55/0.6 | inverter pull-down |
| MP2 | pfet_01v8_hvt | 0.42/1.5 | transmission gate to VMID, gate on SLEEP |
| MN2 | nfet_01v8 | 0.42/1.5 | transmission gate to VMID, gate on SLEEP_B |

| pin | direction | function |
|---|---|---|
| A | input, trit | |
| SLEEP, SLEEP_B | input | high and low in sleep, which turns the gate to VMID off; only the pairs (0, 1) and (1, 0) are allowed |
| Y | output, trit | -A awake; asleep, with A at a rail, the opposite rail |
| VMID | supply | VPWR/2 |

The simple ternary inverter of the full-adder paper (section 2) is an inverter whose output a transmission gate pulls towards VMID. With A at VMID both inverter devices conduct, so the inverter must be balanced there and the gate then sets the level. With A at a rail the gate fights the inverter, so the gate must be weak. We swept the inverter flavour and size and the gate length at schematic level at tt, ss and the four skew points (`python3 -m tritbank.sti_sweep`, 1,440 designs) and ranked them by their least distance to the limits at tt and ss (rails within 0.1 VPWR, mid within VMID +- 0.1 VPWR). Ours is fourth with 0.023 VPWR. The first, an lvt pull-up of 0.42/0.35 with a 0.65/0.4 nfet and a 1 um gate, reaches 0.032 VPWR, but an lvt pull-up needs the nwell step of tpti_1, and it leaves VMID inside the gain region just the same. The brief asks for a pfet_01v8_hvt pull-up. MP1 is a standard-threshold pfet_01v8, and the miss is listed (own:pull_up_flavour). An hvt inverter can be balanced at VMID. The sweep with hvt pull-ups of up to three 1.0 um fingers (`python3 -m tritbank.sti_sweep --hvt`, 14,400 designs, 128 ngspice runs in 1,698 s on 3 workers) found 266 designs within the limits at tt and ss. The leading ones, run through the vtc, swing, levels and cell_leakage benches at schematic level (`signoff sim` with `--schematic` on a copy of the schematic), hold every tt and ss row. Each of them, however, worsens a listed skew miss by more than a tenth, because the hvt pfet gains more than the standard one at the slow_nfet_fast_pfet corners and lifts the mid output there:

| design (MP1, MN1, gate) | mid error, tt / ss | mid error, slow_nfet_fast_pfet at 100 C / 25 C | tsti_1 cases of the levels bench at the fast_nfet_slow_pfet corners | asleep at A = +1 from VPWR, tt / ss |
|---|---|---|---|---|
| tsti_1: pfet_01v8 0.55/0.15, 0.55/0.6, 0.42/1.5 | 0.078 / 0.072 VPWR | 0.395 / 0.305 VPWR | 1 / 1 | 60.6 / 581 pA |
| hvt 3 x 1.0/0.15, 0.55/0.6, 0.42/1.5 | 0.054 / 0.067 VPWR | 0.462 / 0.417 VPWR | 1 / 1 | 5.59 / 2.39 pA |
| hvt 3 x 1.0/0.15, 0.84/0.8, 0.42/1.2 | 0.094 / 0.063 VPWR | 0.446 / 0.363 VPWR | 1 / 1 | 5.42 / 2.32 pA |
| hvt 3 x 0.84/0.15, 1.0/1.0, 0.42/1.0 | 0.098 / 0.086 VPWR | 0.430 / 0.333 VPWR | 2 / 2 | 5.14 / 2.38 pA |

All figures are at schematic level, where tsti_1 reproduces its extracted levels, margins and fight currents within 1 %. A stronger gate to VMID would hold the mid output down at slow_nfet_fast_pfet, but then the pull-down must be stronger to keep Y with A at +1 in the -1 bin at fast_nfet_slow_pfet, and the pull-up that balances it runs past three fingers. The second design keeps every bin and worsens the mid error least, by 1.13 and 1.19 times, so we keep the standard pull-up. It sits in an hvtp window that closes 0.38 um below the top edge, like the lvt window of tpti_1, but without the nwell step because hvtp.4 asks only 0.18 um.

VMID enters on a met2 strap of 0.26 um (a via and its m2.4 enclosure) centred on y = 1.36 across the whole cell. Both VMID contacts of the gate meet on met1, and one via takes them to the strap. SLEEP is contacted in the free part of the nfet row and runs on li1 up to y = 0.905, and SLEEP_B is contacted at the gate-contact height and runs on li1 up to y = 2.38, so that a router's via lands on either pin at a met1 track clear of the rails and of the VMID met1 (tracks at y = 0.51 and 0.85 for SLEEP, 1.19 and 2.21 for SLEEP_B).

The cell has no mid plateau. Its transfer curve is a single transition whose gain region contains VMID, with a gain of 3.9 at tt and 16 at ss there (`signoff sim signoff/tritbank.toml vtc`), so a mid input is not restored and its mid margin is negative. The low and high margins are large (0.41 and 0.39 VPWR at tt). Awake, the gate costs a static current at both rails, because it fights the inverter: 6.41 uA from VPWR into VMID with A at -1 and 26.0 uA from VMID to VGND with A at +1 at tt (3.40 and 12.9 uA at ss). Asleep, SLEEP turns MP2 off and SLEEP_B turns MN2 off, and the inverter alone drives Y to the rail. The currents then fall to off-state leakage: with A at -1, 0.060 pA from VPWR at tt (4.96 pA at ss), and with A at +1, 60.5 pA from VPWR through the standard-threshold pull-up (584 pA at ss) and 0.070 pA from VMID through the gate (2.18 pA at ss). These figures come from `signoff sim signoff/tritbank.toml cell_leakage` on the extracted netlist, and the rows of section Leakage budgets hold them. The Liberty leakage counts the net power of both supplies in each allowed state of A, SLEEP and SLEEP_B. The characteriser and the logic and arcs checks of `signoff` run only the allowed states (`legal = "SLEEP ^ SLEEP_B"`), and each delay is the slower of awake and asleep. A tsti with a decoded mid would remove the mid-input problem (design review, finding 5).

Awake, from the vtc, cell_leakage and swing benches:

| figure | tt | ss |
|---|---|---|
| Y with A at -1 | 1.755 V (0.975 VPWR) | 1.569 V (0.981 VPWR) |
| Y with A at VMID | 0.761 V | 0.905 V |
| Y with A at +1 | 0.138 V (0.076 VPWR) | 0.116 V (0.072 VPWR) |
| mid error after 10 ns, 5 fF load (swing bench) | 0.078 VPWR | 0.077 VPWR |
| time to enter VMID +- 0.1 VPWR | 1.0 ns | 6.7 ns |

### tdff2_1

tdff2_1 stores a trit as its bit pair in two rising-edge flip-flops that share one clock driver (CLK to clkneg to clkpos). Each bit has a pass-gate master with a clocked-inverter keeper, a pass-gate slave with its own keeper, and an output inverter, so the load on Q stays outside the storage loop. All 40 devices are nfet_01v8 or pfet_01v8_hvt at 0.42/0.15, against 48 in two sky130_fd_sc_hd__dfxtp_1. There is no input inverter, so D drives a pass-gate diffusion and must come from a gate. The cell has no reset, so Q is undefined until the first clock edge.

| pin | direction | function |
|---|---|---|
| CLK | input | rising edge stores D0 and D1 |
| D0, D1 | input | the P and N bits to store |
| Q0, Q1 | output | the stored bits |

#### Layout

The cell is 29 sites (13.34 um, 36.28 um2). In each bit the nfet row reads D [clkneg] M [clkpos] dn [Mb] G [M] Mb [clkpos] Sb [clkneg] dn2 [S] G [Sb] S and the pfet row D [clkpos] M [clkneg] up [Mb] V [M] Mb [clkneg] Sb [clkpos] up2 [S] V [Sb] S, with the output inverter on a diffusion of its own. Each clocked pair is staggered by one column against the other row, so that no gate column carries both clock phases: six columns per bit hold one clock each, and four of them have a device in one row only. The first bit is mirrored and the clock driver sits between the bits.

The pfet row is drawn as high as the rail contacts allow (2.065 to 2.485 um), which leaves three levels of gate contacts in the channel: L just above the nfets (licon.14), H just below the pfets (licon.14 and licon.9, with the psdm edge raised to 1.94 um over the H contacts), and MID between them. clkpos runs on a li1 track at L and clkneg on one at H, from the last clocked gate of one bit to that of the other, and every clock gate is contacted on its own track. The gates of the master and slave data (M, Mb) are contacted at MID. The nodes whose two rows must meet (D, M, Mb, Sb) are joined on met1 straps, because a li1 column through the channel would cross both clock tracks. Beyond the clock tracks, S and Q join their rows on li1, and the slave node Sb reaches both its inverters through one poly bridge with its contact in the gap between the diffusions. Q and CLK are li1 pins. Each D pin is its li1 contacts and its met1 strap, because the first routed block showed that a router reaching D on li1 alone found no room for a via beside the strap (8 violations left at the D pins after 20 iterations of detailed routing).

Two gates with contacts at overlapping heights must sit 0.48 um apart (pad width plus poly.2), against 0.43 um between gates with a contact between them, so the MID contacts cost three widened gaps per bit. The nfet row keeps the kit's bottom edge (0.235 um): a lower row puts the poly end caps within poly.2 of a flipped row below.

#### Figures after extraction

From the committed Liberty (our characteriser on the netlist of `signoff extract`), at 0.1225 ns input slew and 7.07 fF on Q, with setup and hold of the worse bit:

| figure | tt | ss |
|---|---|---|
| clock-to-Q rise / fall | 0.553 / 0.406 ns | 0.929 / 0.688 ns |
| Q transition rise / fall | 0.205 / 0.110 ns | 0.327 / 0.185 ns |
| setup, D rising / falling | -0.080 / 0.069 ns | -0.121 / 0.116 ns |
| hold, D rising / falling | 0.137 / -0.015 ns | 0.216 / -0.009 ns |
| minimum pulse width, CLK high / low | 0.242 / 0.357 ns | 0.435 / 0.563 ns |
| capacitance CLK / D0 | 1.68 / 5.08 fF | 1.62 / 5.13 fF |
| leakage, worst stored state with CLK low | 36.9 pW | 39.4 pW |

The shared clock driver is two minimum inverters that drive ten gates and two li1 tracks each, so the inner clock phases take about half a nanosecond to settle at ss, and clock-to-Q is about twice the kit's. The characteriser therefore waits 1 ns after the pulse that stores the old state before it times an edge (section Characterisation).

The schematic-level capture bench (`python3 tests/test_tdff2_schematic.py`, 5 fF on each Q, 100 ps edges) gave 305 / 239 ps clock-to-Q at tt and 502 / 400 ps at ss before the layout existed. The extracted figures above are about 1.8 times slower, at a slightly larger load and with the layout's wiring. The comparison with two sky130_fd_sc_hd__dfxtp_1 on one bench (`python3 -m tritbank.dff_compare`, both designs extracted, 0.1225 ns edges and 7.07 fF on each Q) is in `doc/dff_compare.md`:

| figure | tt, tdff2_1 / two dfxtp_1 | ss, tdff2_1 / two dfxtp_1 |
|---|---|---|
| area | 36.28 / 40.04 um2 | |
| clock-to-Q rise, fall | 553 / 365 ps, 406 / 359 ps | 930 / 577 ps, 688 / 581 ps |
| setup, D rising and falling, worse bit | -80 / 70 ps, 70 / 126 ps | -121 / 138 ps, 116 / 215 ps |
| hold, D rising and falling, worse bit | 138 / -41 ps, -15 / -54 ps | 218 / -78 ps, -10 / -66 ps |
| clock energy per cycle, D held, worst stored pair | 56.8 / 82.5 fJ | 45.2 / 65.9 fJ |
| leakage with CLK low, worst stored pair and D | 36.8 / 36.3 pW | 39.4 / 60.4 pW |

The shared clock driver gives tdff2_1 about two thirds of the clock energy of two dfxtp_1 and an equal leakage at tt, at the price of a slower Q and a positive hold time. D must stay 138 ps (tt) and 218 ps (ss) past the clock edge. The slice's own feedback from Q can reach D only after a clock-to-Q of at least 406 ps. The kit's Liberty gives dfxtp_1 14.65 nW of leakage at ss_100C_1v60, which the combined models do not reproduce (16.5 pA from VPWR at an operating point of the extracted cell, CLK and D low), so we compare only what both designs give on one bench.

### tdrv_1

tdrv_1 turns the bit pair that tdff2_1 stores back into one trit wire. The pull-up and the pull-down are each a stack of two devices, so only a pair that agrees reaches a rail, and the inner node of each stack reaches VMID through a device on the inverted bit. No pair turns on both rail paths, and the illegal pair (0, 1), which a tdff2 can hold at power-up, has a path of its own to VMID. That path is the pfet half of a transmission gate only (MP6 and MP7). The nfet half that the brief's gate would add (an nfet on N in series with one on not_p) is not in the cell. It does not fit in 22 sites, and a 24-site version that held it (nfet_01v8 0.65/1.0, drc and lvs clean) left the routed block with 9 violations after 10 iterations, met2 shorts of q and n_stored to the VMID rails, because its not_n wire took the met1 track on which the router reaches Y and N. It stands in the pending list. The pfets alone hold Y within 0.005 VPWR of VMID for that pair at tt, ss and the four skew corners (levels bench).

| pin | direction | function |
|---|---|---|
| P, N | input | the stored bit pair; the sign-off tool and the Liberty drive only P = N |
| Y | output | VPWR for (P, N) = (0, 0), VGND for (1, 1), VMID for (1, 0) and (0, 1) |

| device | model | W/L (um) | between | gate | on for |
|---|---|---|---|---|---|
| MP1 | pfet_01v8_hvt | 1.0/0.15 | VPWR and up | P | (0, 0), (0, 1) |
| MP2 | pfet_01v8_hvt | 4 x 1.0/0.15 | up and Y | N | (0, 0), (1, 0) |
| MP3 | pfet_01v8_hvt | 3 x 1.0/0.15 | up and VMID | not_p | (1, 0), (1, 1) |
| MN1 | nfet_01v8 | 0.42/0.15 | down and VGND | N | (1, 1), (0, 1) |
| MN2 | nfet_01v8 | 0.65/0.15 | Y and down | P | (1, 1), (1, 0) |
| MN3 | nfet_01v8 | 0.65/0.15 | down and VMID | not_n | (1, 0), (0, 0) |
| MP4, MN4 | pfet_01v8_hvt, nfet_01v8 | 0.42/0.15 | inverter | P | gives not_p |
| MP5, MN5 | pfet_01v8_hvt, nfet_01v8 | 0.42/0.15 | inverter | N | gives not_n |
| MP6, MP7 | pfet_01v8_hvt | 0.42/1.0 | Y to VMID in series | not_n, P | (0, 1) |

For (1, 0) MP2 and MP3 take Y from VPWR down to VMID, and MN2 and MN3 take it up from VGND, so each path to VMID is a pair of one kind whose sources sit on the rail side of the swing, with nearly the full supply on its gates where the swing starts. A pair of an nfet and a pfet gated straight by P and N would need no inverters, but one device of it always has its source at VMID, where its gate drive is VPWR/2 less a threshold raised by the body effect. At each stored rail pair the idle device next to Y sits with its gate VMID beyond off (MN2 for (0, 0) and MP2 for (1, 1)), because MN3 or MP3 holds its inner node at VMID. The remaining off currents are MP3 and MN1 for (0, 0), MP1 and MN3 for (1, 1), MP1 and MN1 for (1, 0), and one device of each inverter.

For the inverter delay after P falls, MP1 and MP3 both conduct from VPWR to VMID, and after N rises MN1 and MN3 both conduct from VMID to VGND. No path joins the two rails, but VMID takes that short current.

#### Choice of the sizes

The schematic-level study `python3 -m tritbank.tdrv_sizing` (report in `doc/tdrv_sizing.md`) ran 96 designs at tt and ss: the finger counts of MP2 (hvt at 1.0 um, or pfet_01v8 at 0.65 um under an hvtp window), MP3 and MN2 with MN3, the widths of MP1 and MN1, and the length of the inverters. A design must give every DC level within 0.1 VPWR of its target, the mid level within 0.1 VPWR of VMID 10 ns after the edge under 5 fF, every rail transition within 1.5 ns at 50 fF, and at ss an entry into VMID +- 0.1 VPWR within 2.5 ns from either rail at 50 fF. Of the 14 designs that pass, the hvt pull-ups come first, because a pull-up takes another flavour only where a threshold needs it, then the least power of the worst stored legal pair at ss, then the least area. The first design with MP2 as pfet_01v8 leaks 4 % less (4.95 against 5.17 pW), which does not warrant the exception. MP1 at 0.42 um misses the rise transition at 50 fF (2.57 ns at ss in the first such design), and inverters of L = 1 um leak more at ss (11.2 against 6.16 pW with the other sizes the same) and delay the mid gates.

We propose 50 fF as the maximum load on Q. Behind the tmux3 switch the slice's hold path puts the A pins of tpti_1 and tnti_1 on Q (11.5 and 19.8 fF at tt, from their datasheets), and with our estimate of the switch diffusions and the wire about 35 fF are used inside the slice, which leaves about 15 fF for the macro's reader. The figures of the study at that load are below. The mid_timing bench times the extracted cell against it (section Mid-level timing).

| figure, schematic | tt | ss |
|---|---|---|
| entry into VMID +- 0.1 VPWR from +1 / -1, 50 fF | 1.279 / 0.934 ns | 2.364 / 1.992 ns |
| rise / fall delay at 7.07 fF | 0.184 / 0.142 ns | 0.243 / 0.216 ns |
| rise / fall transition at 50 fF | 0.727 / 0.490 ns | 1.019 / 0.851 ns |
| VPWR current at -1 / 0 / +1 | 10.7 / 2.49 / 0.166 pA | 2.81 / 1.23 / 1.09 pA |
| VMID current at -1 / 0 / +1 | -0.078 / -0.121 / -0.016 pA | 0.843 / -0.354 / -0.776 pA |

#### Layout

The cell is 22 sites (10.12 um, 27.53 um2). The pfet row reads, from the left, the three fingers of MP3 ([VMID] not_p [up] ...), the inverter of P, a gap for the pad of P, one strip with MP1 and the four fingers of MP2 ([VPWR] P [up] N [Y] N [up] N [Y] N [up]), the inverter of N, and the illegal-pair path MP6 and MP7. MN2 shares the gate column of MP1, MN1 that of the third finger of MP2, and MN3 sits under the gate of MP6. The inner node up joins its contacts on a li1 bar along the top of the pfet row, and the other contacts under that bar stop at one licon. The two strips of up meet on met1 over the inverter of P. The fingers of MP2, MN1 and the inverter of N meet on a poly bar under the pfet row, and the gates of MP3 on another.

Y is a li1 bar between the rows that joins MN2 and the Y fingers of MP2, and the illegal-pair path reaches it on met1. The inner node down runs on met1, and P reaches MP7 on met1 under the pad of N. Each VMID contact rises to an mcon and a via stacked on one met1 pad at the strap. Every piece of met1 keeps to a track of 0.34 um pitch from 0.17 um, so that P, N and Y each keep room for an mcon and its pad on a free track (`python3 -m tritbank.access`, also run by pytest on every cell). The cells drawn before this rule miss it: tpti_1 (A, SLEEP, Y), tnti_1 (A, SLEEP_B, Y), tsti_1 (A, Y) and tdff2_1 (CLK) have li1 pads on no track.

#### Figures after extraction

From the committed Liberty, at 0.1225 ns input slew and 7.07 fF on Y, with P and N moving together:

| figure | tt | ss |
|---|---|---|
| rise / fall delay | 0.213 / 0.160 ns | 0.290 / 0.252 ns |
| rise / fall transition | 0.171 / 0.103 ns | 0.237 / 0.181 ns |
| max_capacitance of Y | 72.6 fF | 72.6 fF |
| capacitance P / N | 6.71 / 7.25 fF | 6.61 / 7.11 fF |
| leakage at +1 (0, 0) / -1 (1, 1) | 0.148 / 19.0 pW | 13.1 / 20.7 pW |

The Liberty has an arc from each bit, both timed with the pair moving together, because the router sees two nets. Transitions into and out of VMID are not in Liberty. They are timed by the mid_timing bench (section Mid-level timing).

Beside sky130_fd_sc_hd__buf_1 on one bench (`make doc/tdrv_buf.md`: our characteriser on the extracted tdrv_1 and on the Magic extraction of buf_1, 0.1225 ns slew and 7.07 fF), tdrv_1 is 7.3 times the area and 1.4 times slower from rail to rail, and it leaks less at +1:

| figure | tdrv_1, tt | buf_1, tt | tdrv_1, ss | buf_1, ss |
|---|---|---|---|---|
| area | 27.53 um2 | 3.75 um2 | | |
| rise / fall delay | 0.213 / 0.160 ns | 0.151 / 0.153 ns | 0.290 / 0.252 ns | 0.217 / 0.208 ns |
| input capacitance (P or A) | 6.71 fF | 2.24 fF | 6.61 fF | 2.19 fF |
| leakage, worst rail state | 19.0 pW (-1) | 2.76 pW | 20.7 pW (-1) | 6.81 pW |
| leakage, other rail state | 0.148 pW (+1) | 2.76 pW | 13.1 pW (+1) | 6.81 pW |

The cell_leakage bench holds tdrv_1 at each of the four pairs and reads its VPWR current and the size of its VMID current, whose direction changes between corners at these levels. The budgets follow the rule of section Leakage budgets and were stated from the unfaulted design. The fault patch was committed before them; it cuts the layout, which lvs catches, and the rows are not meant to catch it.

| pair | VPWR tt | VMID tt | VPWR ss | VMID ss | rows |
|---|---|---|---|---|---|
| -1, (1, 1) | 10.5 pA | 0.029 pA | 16.1 pA | 6.41 pA | tdrv_low, tdrv_low_vmid |
| 0, (1, 0) | 2.31 pA | 0.0027 pA | 14.0 pA | 5.06 pA | tdrv_mid, tdrv_mid_vmid |
| +1, (0, 0) | 0.080 pA | 0.0047 pA | 8.06 pA | 0.24 pA | tdrv_high, tdrv_high_vmid |
| illegal, (0, 1) | 2.31 pA | 0.065 pA | 10.8 pA | 2.97 pA | tdrv_illegal, tdrv_illegal_vmid |

The VMID figures at tt of the pairs 0 and +1 lie within a few times the bench's resolution (gmin of 1e-15 S at each junction, about 0.001 pA), so their budgets hold the design's operating point rather than a physical bound.

The levels bench puts Y at 1.80000, 0.90000, 0.00000 V at tt for +1, 0 and -1 and at 0.90128 V for the illegal pair, and 1.6, 0.8, 0 and 0.80101 V at ss (`signoff sim signoff/tritbank.toml levels`), with no mismatch against the Verilog model, which reads the illegal pair as the mid level.

The brief's fault, tdrv_1's pull-down cut in the layout (`tests/faults/tdrv_pull_down_cut.patch`, the li1 from MN2 to Y left out), is caught by lvs in `signoff run`.

### Mid-level timing

A transition into VMID ends where a 50 % delay is never crossed cleanly, so Liberty cannot hold it. The mid_timing bench (`benches/mid_timing.sp`) times it on the extracted netlists at tt and ss, with the post script `python3 benches/mid_timing_post.py` (`tritbank/mid_timing.py`).

The maximum load on Q is 50 fF in all, the A pins of the slice's own decoder pair included (31 fF), which leaves 19 fF for the switch diffusions, the wire and the macro's reader. Every mid_timing and swing figure of tdrv_1 is taken at that load.

- Entry and settling: (P, N) of a lone tdrv_1 moves from (0, 0) or (1, 1) to (1, 0) with a 0.1225 ns slew. Entry is the time from the input's 50 % point until Y first lies in VMID +- 0.1 VPWR, and settling the time until it stays there to the end of the run. The slower of the two steps must settle within 3.0 ns (row tdrv_mid_settle).
- Hold path: the macro's hold mode feeds Q back to the D pins of its own tdff2 through tmux3 and the decoder pair. The bench runs it without tmux3, which does not exist yet. A tdff2_1 stores the old pair and then the new one, tdrv_1 drives Q with the maximum load, and tpti_1 and tnti_1 decode it into the D pins of a second tdff2_1. The figure is the time from the clock's 50 % point to the last 50 % crossing of either decoded bit, a glitch of a bit that stays included, over all six changes of the stored trit. It must fit the macro's clock period of 6 ns less 0.5 ns of setup, the largest setup of a rising D in tdff2_1's ss table (0.451 ns) rounded up (row hold_path, at most 5.5 ns).

| figure | tt | ss | limit |
|---|---|---|---|
| tdrv_1 entry from +1 / -1 | 1.357 / 1.003 ns | 2.526 / 2.127 ns | |
| tdrv_1 settling, slower step | 1.357 ns | 2.526 ns | at most 3.0 ns |
| hold path, slowest change | 2.55 ns (+1 to -1) | 4.61 ns (-1 to 0) | at most 5.5 ns |
| swing bench, mid error 10 ns after the step | 0.0023 VPWR | 0.024 VPWR | at most 0.1 VPWR |

The slowest hold path at ss is the step from -1 to 0. Y leaves the low rail quickly but creeps towards VMID, since both paths to VMID lose their gate drive there, and tnti_1's output falls only when Y has passed its VIH of 0.60 V. The macro's clock period of 6 ns is set by this path. With 40 fF in all on Q the same path takes 4.42 ns, so most of it is the approach to VMID and not the load.

At the four skew corners (`signoff run signoff/skew.toml --only spec`) tdrv_1 settles within 1.98 ns and the hold path takes at most 4.39 ns (slow_nfet_fast_pfet_100C_1v60), inside both limits.

One entry time was set beside a second calculation (`tests/test_mid_timing_bench.py`). The cell's own current from Y into VMID at (P, N) = (1, 0), from operating points with Y forced between VPWR and the top of the mid bin, gives t = integral of C dV / I for 50 fF: 1.08 ns at tt, against 1.36 ns from the bench. The bench includes the inverter that makes not_p, the input ramp and the cell's own output capacitance. The test holds the two within a factor of 1.5.

### Always-on devices

Each decoder has one long always-on device that works against its inverter at one rail, and a sleep pin that turns it off. The transmission gate of tsti_1 works against its inverter at both rails, and SLEEP and SLEEP_B turn both of its devices off. Awake, each cell is the reference circuit with its always-on devices.

| cell | device | model | W/L (um) | between | gate | awake | asleep |
|---|---|---|---|---|---|---|---|
| tpti_1 | MP2 | pfet_01v8_hvt | 0.42/5 | VPWR and Y | SLEEP | 0 V | VPWR |
| tnti_1 | MN2 | nfet_01v8 | 0.42/12 | Y and VGND | SLEEP_B | VPWR | 0 V |
| tsti_1 | MP2 | pfet_01v8_hvt | 0.42/1.5 | VMID and Y | SLEEP | 0 V | VPWR |
| tsti_1 | MN2 | nfet_01v8 | 0.42/1.5 | Y and VMID | SLEEP_B | VPWR | 0 V |

The fight happens in tpti_1 with A at +1, where MP2 pulls Y up against the pull-down, in tnti_1 with A at -1, where MN2 pulls Y down against the pull-up, and in tsti_1 at both rails, where the gate pulls Y towards VMID. It lasts as long as the input stays at that rail and the cell is awake. Asleep, the device is off, and with A at a rail the skewed inverter alone holds Y within 10 % of a rail, so the Verilog function (Y = !A at the rails) does not depend on the sleep pin. The sleep pins are binary inputs. Asleep, only rail inputs are specified.

In the fight the cell_leakage bench puts Y of tpti_1 at 0.056 V (0.031 VPWR) at tt and 0.054 V at ss, and Y of tnti_1 at 1.729 V (0.960 VPWR) at tt and 1.546 V (0.966 VPWR) at ss. Asleep, every decoder output of the levels bench lies within 0.6 mV of its rail, and Y of tsti_1 within 1 uV (1.80000 and 0.00000 V at tt, `signoff sim signoff/tritbank.toml levels`).

An earlier sweep of the designs with an ungated always-on device (`python3 -m tritbank.sizing`, 1,000 designs at tt, ss, sf and fs) found that the device bought at most 0.03 V of margin and cost 1.4 to 2.3 uA at the fighting rail at tt, and the first cells were built without one. With the sleep pin that current flows only while the cell is awake, and the cells are the reference circuits again. The sizes come from the study in section Choice of the sizes, and every figure of section Leakage budgets depends on them.

### Leakage budgets

The cell_leakage bench (`benches/cell_leakage.sp`) holds each decoder and tsti_1 awake at each input level and asleep at both rails, and reads the current of the source that feeds VPWR and VPB on the extracted netlist, and for tsti_1 also that of its VMID source. The sleep pins have sources of their own. The bench runs operating points with gmin 1e-15 S, abstol 1e-15 A and reltol 1e-6.

We stated every row from this design before any fault was planted, by two rules:

- A budget is 1.5 times the figure, rounded up to two significant digits.
- A fight window runs from 0.85 to 1.15 times the figure, with the low end rounded down and the high end rounded up to three significant digits. The high end therefore lies at most 1.162 times the figure.

`python3 -m tritbank.leakage` runs `signoff sim signoff/tritbank.toml cell_leakage` and prints every row by these rules, so the rows can be restated from a new run when the device sizes change. Each row holds at the one corner it names. The figures below come from `signoff sim signoff/tritbank.toml cell_leakage` at tt and ss on the extraction of the redrawn cells.

| state | off devices | tt figure | tt budget | ss figure | ss budget | rows |
|---|---|---|---|---|---|---|
| tpti_1 awake, A = -1 | nfet 0.42/3 | 0.0493 pA | 0.074 pA | 2.43 pA | 3.7 pA | tpti_leakage_low |
| tpti_1 asleep, A = -1 | nfet 0.42/3 | 0.0493 pA | 0.075 pA | 2.43 pA | 3.7 pA | tpti_sleep_low |
| tpti_1 asleep, A = +1 | lvt pull-up, MP2 | 6.22 nA | 9.4 nA | 9.97 nA | 15 nA | tpti_sleep_high |
| tnti_1 awake, A = +1 | hvt pfet 2 x 1.0/1.5 | 0.757 pA | 1.2 pA | 0.838 pA | 1.3 pA | tnti_leakage_high |
| tnti_1 asleep, A = +1 | hvt pfet 2 x 1.0/1.5 | 0.757 pA | 1.2 pA | 0.838 pA | 1.3 pA | tnti_sleep_high |
| tnti_1 asleep, A = -1 | nfet 0.65/1.0, MN2 | 0.0649 pA | 0.098 pA | 3.42 pA | 5.2 pA | tnti_sleep_low |
| tsti_1 asleep, A = -1, VPWR | MN1, MP2 and MN2 | 0.0604 pA | 0.091 pA | 4.96 pA | 7.5 pA | tsti_sleep_low |
| tsti_1 asleep, A = +1, VPWR | MP1 (pfet_01v8 0.55/0.15) | 60.5 pA | 91 pA | 584 pA | 880 pA | tsti_sleep_high |
| tsti_1 asleep, A = +1, VMID | MP2 and MN2 | 0.0696 pA | 0.11 pA | 2.18 pA | 3.3 pA | tsti_sleep_high_vmid |

| fight | tt figure | tt window | ss figure | ss window | rows |
|---|---|---|---|---|---|
| tpti_1 awake, A = +1 | 1.84 uA | 1.56 to 2.12 uA | 1.01 uA | 0.859 to 1.17 uA | tpti_fight |
| tnti_1 awake, A = -1 | 4.78 uA | 4.05 to 5.5 uA | 2.40 uA | 2.03 to 2.76 uA | tnti_fight |
| tsti_1 awake, A = -1, VPWR | 6.41 uA | 5.45 to 7.38 uA | 3.40 uA | 2.88 to 3.91 uA | tsti_fight_low |
| tsti_1 awake, A = +1, VMID | 26.0 uA | 22.1 to 30 uA | 12.9 uA | 10.9 to 14.8 uA | tsti_fight_high |

tsti_1 has no VMID row with A at -1. There the gate carries current from Y into VMID, and Y is fed from VPWR, so any current through the gate is part of the VPWR row. Asleep, that VMID current was 4.3e-5 pA at tt in the first run of the bench with tsti_1's sleep pins, below the bench's resolution (gmin of 1e-15 S at each junction), and it changed sign between tt and ss. The bench no longer prints it, because `signoff` prints at most 30 figures of a bench.

Each row name takes the corner as a suffix (tpti_fight_tt). In `tests/test_leakage_bench.py` the fight figure at tt agrees within 5 % with an operating point of the always-on device alone at the same bias, and each asleep figure at the fighting rail agrees within 30 % with the off devices alone. For tsti_1 the two gate devices alone give 6.4123 against 6.4128 uA and 26.0479 against 26.048 uA awake, and 0.069567 against 0.069567 pA from VMID asleep at A = +1.

The fight current sets how hard the always-on device pulls against the inverter, so a device that is too strong or too weak is a design error either way, and the window has two sides. The bench is a deterministic operating point, so the window only has to cover a new extraction and small drawing changes. Its high side must stay below the smallest rise that a wrong flavour gives. An always-on pfet of tpti_1 drawn as pfet_01v8 raises the fight current 1.23 times at tt (2.28 uA) and 1.28 times at ss (1.29 uA) and leaves the asleep current where it was (6.22 nA at tt), so only the window catches it among the leakage rows (fault `tpti_always_on_svt`, caught by lvs and by tpti_fight_tt and tpti_fight_ss in `signoff run signoff/tritbank.toml`). An lvt pull-down in tnti_1 raises its asleep current at A = -1 to 0.334 pA at tt, against the 0.098 pA budget (fault `tnti_pull_down_lvt`). The asleep rows at the fighting rail catch an always-on gate tied to its rail instead of the sleep pin, which passes every awake row. With the gates of tsti_1's MP2 and MN2 tied to VGND and VPWR in a copy of the extracted netlist, the bench gave 6.41 uA at tsti_sleep_low and 26.0 uA at tsti_sleep_high_vmid at tt, the awake fight currents, against budgets of 0.091 and 0.11 pA. With the gate of MP2 moved to VGND in the extracted netlist, the bench gave 3.12 uA asleep at A = +1 at tt against the 9.4 nA budget, and every awake figure stayed the same.

With the input at VMID both devices of a decoder conduct: 1.89 uA in tpti_1 and 0.016 uA in tnti_1 awake at tt. That is why no macro input is parked at VMID in sleep. Parked at -1 and asleep, tpti_1 draws 0.049 pA and tnti_1 0.065 pA at tt. Asleep at +1, tpti_1 still draws 6.2 nA through its lvt pull-up, which is why the inputs are parked at -1.

## Skew corners

Thresholds set by sizing move apart when one device type is fast and the other slow (design review, finding 5). The kit has two such model sections, and their names do not follow the usual order. The section named sf gives a faster nfet and a slower pfet than tt, and fs gives the reverse. We therefore name each skew corner after what its section does, then after its temperature and VPWR, and keep the kit's section name as the process key. Each section runs at the point of each signed-off corner.

| corner | models | VPWR | temperature |
|---|---|---|---|
| fast_nfet_slow_pfet_100C_1v60 | sf | 1.60 V | 100 C |
| fast_nfet_slow_pfet_025C_1v80 | sf | 1.80 V | 25 C |
| slow_nfet_fast_pfet_100C_1v60 | fs | 1.60 V | 100 C |
| slow_nfet_fast_pfet_025C_1v80 | fs | 1.80 V | 25 C |

The section test (`python3 -m tritbank.skew`, run by pytest) takes an operating point of every flavour our cells use, with gate and drain at VPWR, in each section and in tt at the same point. The flavours are nfet_01v8, pfet_01v8 and pfet_01v8_hvt at W/L 1/0.15, and pfet_01v8_lvt at 1/0.35. A device counts as fast or slow when every flavour of it carries at least 3 % more or less current than at tt, and each corner's name must give that speed for the nfet and the pfet. A section that leaves a device at tt, moves its flavours apart or is named for the other pairing fails. The kit's sections move every flavour by 8 to 22 %.

| section | point | nfet_01v8 | pfet_01v8 | pfet_01v8_hvt | pfet_01v8_lvt |
|---|---|---|---|---|---|
| sf | 1.60 V, 100 C | +10.1 % | -12.8 % | -16.0 % | -19.3 % |
| sf | 1.80 V, 25 C | +8.0 % | -13.4 % | -16.8 % | -21.6 % |
| fs | 1.60 V, 100 C | -9.9 % | +12.4 % | +18.6 % | +18.2 % |
| fs | 1.80 V, 25 C | -8.0 % | +13.1 % | +19.9 % | +21.2 % |

The skew configuration (`signoff/skew.toml`) includes the library's. `signoff run signoff/skew.toml --only spec` runs every [[spec]] row on the extracted netlists at tt, ss and the four skew corners. The transfer curves and threshold shifts are in the vtc report. The misses below stand in the pending list with their values (VDD, and cases for the levels bench), from that run on the cells as drawn now.

| row | limit | fast_nfet_slow_pfet_100C_1v60 | fast_nfet_slow_pfet_025C_1v80 | slow_nfet_fast_pfet_100C_1v60 | slow_nfet_fast_pfet_025C_1v80 |
|---|---|---|---|---|---|
| tpti_margin_low | at least 0.1 | 0.085 | 0.050 | 0.238 | 0.182 |
| tpti_margin_high | at least 0.1 | 0.236 | 0.288 | 0.042 | 0.119 |
| tnti_margin_high | at least 0.1 | 0.150 | 0.156 | 0.091 | 0.103 |
| tsti_margin_mid | at least 0.1 | -0.094 | -0.079 | -0.013 | -0.050 |
| tsti_mid_error | at most 0.1 | 0.135 | 0.190 | 0.395 | 0.305 |
| levels_mismatches | 0 | 1 | 1 | 9 | 3 |

- The faster nfet pulls VIL of tpti_1 down towards VMID, most at 1.80 V and 25 C, where it is 0.091 V above VMID.
- The faster pfet and slower nfet push VIH of tpti_1 up to 1.533 V at 1.60 V and 100 C, 0.067 V under VPWR. The two-point study did not run this pairing.
- The slower nfet lets VIH of tnti_1 rise to 0.655 V at 1.60 V and 100 C, 0.145 V under VMID.
- At slow_nfet_fast_pfet_100C_1v60 the +1 bin of the levels bench starts at 1.693 V, above VPWR, because it is set from the VIH of tpti_1. No +1 output can be read there, and 8 of the 9 mismatches are +1 outputs at or near VPWR. The bin rule itself fails at this corner, not only the cells.
- The mid output of tsti_1 lies between bins at every skew corner, from 0.559 to 1.448 V.

No ranked tpti design of the sizing study meets every margin at all four skew corners. The one tnti design that does, the study's second, fails the levels row at tt (section Choice of the sizes).

## Allowed device sizes

A size enters `ALLOWED_SIZES` in `tritbank/rules.py` only after an operating point has run at tt, ss, ff, sf and fs with no fatal model message (design review, finding 1). The device-size test runs every allowed size at the five corners and fails when a schematic uses a size outside the table.

## Characterisation

The Liberty files come from `python3 -m tritbank.characterize` on the netlists that `signoff extract` writes. Tables are 7 input slews (0.01 to 1.5 ns) by 7 loads (0.0005 to 0.1 pF) with the kit's thresholds (50 % delay, 20 to 80 % slew). Each worker keeps one ngspice process with one thread and its own run folder under `build/characterize/`, and each cell may take at most twice its planned runs. Leakage is an operating point per input state, and cell_leakage_power is the worst state.

Internal energy follows the convention of OpenSTA and of the arcs check of `signoff`: the energy drawn from the supplies over an edge, less the standing current of each state and less C VPWR^2 / 2 for the load, because the timing tool adds that term for every transition. tsti_1's output stops short of the rails and its gate to VMID carries tens of uA, so its internal energy turns negative at the heaviest loads (about -0.12 pJ rise plus fall at 0.1 pF and tt). That is correct under this convention: the sum that the tool forms still equals what the supplies deliver. A split by the true swing was tried and dropped, because it makes the tool's total too high by C (VPWR^2 - dV^2) / 2.

Flip-flops get clock-to-Q tables on the same grid, setup and hold tables of 3 clock slews by 3 data slews at a 7.07 fF load, and the minimum pulse width of CLK high and low. A constraint value works when Q takes the new level and clock-to-Q stays within 1.1 times its value with ample setup and hold. The search starts from the neighbouring table entry, steps out by 20 ps (doubling) until one value works and one fails, and then halves the interval exactly 6 times. A search that never flips inside its range fails the build. Every entry of tdff2_1 is the greater of two needs: with both bits moving, each on its own data edge in the same runs, and with each bit moving alone while the other D is stored and held at the level it keeps in a trit change (D0, the P bit, with D1 at 0 between 0 and +1, and D1, the N bit, with D0 at 1 between -1 and 0). For setup both bits are searched side by side first and each bit alone is then tried at that value, with a search of its own upwards where it fails. Hold goes the other way round, since there the bit alone needs more: each bit is searched alone and both bits are then tried together at those values. A second need that fails at the value found but works 0.5 ps above it takes that value without a search of its own, since the difference lies inside the resolution of the first search. Holding the other level as well moved no entry by more than 1.6 ps at ss (one run with both levels against one with D1 at 0 only), and that level is reached only when leaving the illegal pair (0, 1). One bit moving alone needs more hold than both together, up to 42 ps more at tt and 54 ps more at ss at the 1.5 ns clock slew (D1 falling). The flop_alone bench (`python3 -m tritbank.flop_alone`, run by `signoff run` at tt and ss) moves each bit alone with the other D at 0 at the three clock slews of the 0.1225 ns data-slew column of every setup and hold table, 24 entries at each corner, and the row tdff2_alone allows no entry where it needs more than the committed figure plus 5 % or 2 ps. The setup and the hold entry of a bit that store the same level share one reference run. The method was run on the kit's sky130_fd_sc_hd__dfxtp_1 (`python3 -m tritbank.characterize.kit`) and its setup, hold and pulse width passed the arcs check of `signoff` at tt and ss. Leakage of a flip-flop is taken with CLK low for each stored value and D.

Every clocked run first stores the old state with a 1 ns clock pulse, then waits 1 ns before the data moves, because the inner clock phases of tdff2_1 take about half a nanosecond to settle at ss. With a shorter wait the master was not yet open when the data moved, and the setup table came out 68 ps too large at one point of the ss table (the arcs check of `signoff` found it working at 88.6 ps where the table said 156.2 ps). A run fails when an output is not at its stored level as the measured edge begins, and the clock-to-Q rows then wait longer at the heavier loads. A run's time step is at most 20 ps or a 400th of the run. One setup figure of each flop cell is compared with a search at a 1 ps step and 4 more halvings, and must lie within 1 ps of it (`tests/test_constraints.py`).

| cells | corner | ngspice runs | time, 6 workers on 6 cores |
|---|---|---|---|
| tpti_1, tnti_1, tsti_1, tdff2_1, tdrv_1 | ss | 236 + 240 + 217 + 1161 + 210 | 417 s |
| tpti_1, tnti_1, tsti_1, tdff2_1, tdrv_1 | tt | 224 + 240 + 214 + 1149 + 202 | 466 s |

These come from `make lib JOBS=6` pinned to six cores (`taskset -c 0-5`) with a test run on the remaining two. tdff2_1 takes 1161 runs at ss, against 766 with the side-by-side search alone. A run of tdff2_1 costs about 0.7 CPU-seconds, most of it in the thousand time steps of a run that stores a state, waits for the clock phases and then times an edge. tsti_1 takes twice its earlier runs because each arc is run awake and asleep.

Trit pins are characterised rail to rail. A transition from or to the mid level ends at VMID, which Liberty cannot describe, and will be timed by the mid_timing bench.

## Routed block

`make block` places and routes `block/tritbank_block.v`, four trit register slices and a tsti_1, through ORFS on the sky130hd platform, and `signoff run` judges the routed GDS for DRC and LVS. Port buffering is off, and every trit net and every instance with a trit pin is dont_touch from before the floorplan, so that no kit buffer can turn a mid level into a rail level. VMID is a power net with a met2 rail in every row, drawn after pdngen. Taps are placed by our policy. The block, its figures and the flow steps kept from trit nets are described in the report Routed block.

## CI and budgets

`.ci/run` on a clean clone with an empty HOME, pinned to two cores (`taskset -c 6,7`), took 2697 s at commit d1de484, with five cells, the routed block, the mid_timing bench and the own deck. An earlier run of the same cells took 2479 s. The 60 minutes are split as follows:

| step | measured, 5 cells and the block | budget on 2 cores |
|---|---|---|
| characterisation at tt and ss (`make lib`) | 791 + 766 s | 28 min |
| pytest, including the rule test, the device-size test and the bench comparisons | 500 s | 10 min |
| block place and route (`make block`, of which the flow 99 s) | about 115 s | 4 min |
| `signoff run signoff/tritbank.toml` (its slowest check, arcs, ends after 162 s) | about 165 s | 4 min |
| the skew run (`signoff run signoff/skew.toml --only spec`) | about 260 s | 6 min |
| apt and pip installs, GDS, LEF, extraction, Verilog, vtc report, `make deck` | about 100 s | 4 min |
| margin | | 4 min |
| total | 2697 s | 60 min |

The characteriser, pytest and the block flow print their own times in the CI log. The skew run grew most with tdrv_1, because it runs the mid_timing bench at six corners. At today's cost per cell, tdff2_2 (about 13 minutes for both corners, as tdff2_1) and the four combinational cells still to come (about 3 minutes each, as a decoder) would bring characterisation to about 52 minutes, so the budget cannot take them as they are: the tables of the combinational cells or the skew run's use of mid_timing will have to shrink first.

## Limits so far

| item | limit | where it is judged |
|---|---|---|
| decoder noise margins | each at least 0.1 VPWR at tt and ss | vtc bench |
| tsti_1 margins, including a mid input | each at least 0.1 VPWR at tt and ss | vtc bench (the mid margin is missed) |
| trit outputs in the bin of their model | no mismatch at tt and ss, awake and asleep | levels bench |
| tsti_1 mid level, 5 fF load, 10 ns after the step | within VMID +- 0.1 VPWR at tt and ss | swing bench |
| rail leakage of the decoders | the budgets of section Leakage budgets | cell_leakage bench |
| fight current of the always-on devices | the windows of section Leakage budgets | cell_leakage bench |
| decoder output at a nominal input | within 10 % of a rail | sizing sweep, logic check of `signoff` |
| cell width | at most 20 um | generators |
| distance to a tap | at most 10 um by our tap policy, 15 um by sign-off | the block's tap script (`tritbank/taps.py`), the tiler (not built yet), drc |
| kit cells on trit nets | none in the routed block, and every VMID pin on the VMID net | `python3 -m tritbank.blockcheck` in `make block` |
| rules no kit deck flags (hvtp.3, hvtp.4, licon.15, lvtn.4b, lvtn.10, npc.4, nsd.5a, psd.5a) | no error on any cell, the abutment array or the routed block | `make deck` |
| device sizes | in the allowed-size table | device-size test |
| load on Q of tdrv_1 | at most 50 fF, proposed from the sizing study | mid_timing bench (not built yet) |
| tdff2_1 setup and hold with one bit moving alone, the other D at 0 | at most the committed figure plus 5 % or 2 ps, at every clock slew of the 0.1225 ns data-slew column at tt and ss | flop_alone bench |
| characterisation | at most twice the planned ngspice runs per cell | characteriser |
