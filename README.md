# tritbank

Ternary standard cells for SKY130 (sky130A), drawn to abut sky130_fd_sc_hd, and later an 8-trit register macro built from them. A trit is one wire at 0 V (-1), VDD/2 (0) or VDD (+1). Inside the logic a trit travels as its bit pair from the positive and negative ternary inverters.

| cell | function | status |
|---|---|---|
| tpti_1 | positive ternary inverter, Y = 1 unless A = +1, with an always-on pfet_01v8_hvt that SLEEP turns off | drawn, characterised at tt and ss; its pull-up is pfet_01v8_lvt, not the brief's pfet_01v8_hvt (see the pending list) |
| tnti_1 | negative ternary inverter, Y = 1 only when A = -1, with an always-on nfet_01v8 that SLEEP_B turns off | drawn, characterised at tt and ss |
| tsti_1 | simple ternary inverter, Y = -A, with a VMID pin on met2 and a transmission gate to VMID that SLEEP and SLEEP_B turn off | drawn, characterised at tt and ss; its mid input is not restored, and its inverter pull-up is pfet_01v8, not the brief's pfet_01v8_hvt (see the pending list) |
| tdff2_1 | two rising-edge D flip-flops on one clock driver, a trit's bit pair | drawn, characterised at tt and ss with setup, hold and pulse width; compared with two sky130_fd_sc_hd__dfxtp_1 in `doc/dff_compare.md` |
| tdrv_1 | bit pair to trit, Y at VPWR for (P, N) = (0, 0), at VGND for (1, 1) and at VMID otherwise, with a VMID pin on met2 | drawn, characterised at tt and ss with P and N moving together; sized by `doc/tdrv_sizing.md`; its mid level timed by the mid_timing bench at 50 fF; compared with sky130_fd_sc_hd__buf_1 in `doc/tdrv_buf.md` |

The cells still to come, and every figure not met yet, are listed in `signoff/pending`.

## Set-up on a fresh machine

The machine must have the sky130A PDK under `$PDK_ROOT`, Python 3.11 with pip, ngspice, Magic, Netgen, KLayout, Icarus Verilog, Yosys, OpenSTA and `signoff`, the sign-off command of this machine. Then:

    make          # the Python packages, then every view of every cell: GDS, LEF, extracted netlists, Liberty, Verilog, vtc report
    make test     # the views, pytest, then signoff run signoff/tritbank.toml

`.ci/run` does the same from a clean clone, including the apt and pip installs. `make test` also runs `signoff run signoff/skew.toml --only spec`, the study of every specification row at the four skew corners (the kit's sections sf and fs, each at 1.60 V and 100 C and at 1.80 V and 25 C), whose misses stand in the pending list.

## Sign-off

`signoff` is a tool the project needs and does not contain. `make test` ends with `signoff run signoff/tritbank.toml`, whose last line is the verdict. Only a last line of `SIGNOFF PASS` means the library is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason, which CI prints.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/FAMILY/` | generator, CDL schematic, LEF and Verilog of each drive of a family |
| `tritbank/` | rule table, row template, drawing primitives, LEF and Verilog writers, characteriser |
| `lib/`, `lef/` | Liberty per corner and the library LEF, generated and committed |
| `doc/` | specification, design review table, reports, and a datasheet per cell in `doc/datasheets/` (`make datasheets`) |
| `signoff/` | sign-off configuration and the pending list |
| `tests/` | pytest; `cases/` holds our inputs, `fixtures/` files from elsewhere, `faults/` planted bugs |

Generated views are written under `build/` by `make`. `make install` copies the LEF, Liberty and Verilog into their committed places, and `signoff` checks that the committed views equal a fresh build.
