Design review
=============

These tables follow the design review of the architecture, a row per finding, and the second review of the plan, a row per case that held for the plan and a row per finding. The last table holds the decisions on the always-on devices of the decoders. Each row says what we did and what covers it. A row whose cover does not exist yet names its pending row in ``signoff/pending``.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - severity
     - failing case
     - fix, or reason for none
     - covered by
   * - 1
     - high
     - The ss models stop ngspice for some sizes that tt accepts (pfet_01v8_hvt 0.42/8 with "Pclm is not positive", also L of 7 um and more, 0.5 and 0.6 at W = 0.42, nfet_01v8 0.42/20), so ss runs of any cell with such a size would fail.
     - ``ALLOWED_SIZES`` in ``tritbank/rules.py``. The generators refuse any other size, and a size enters the table only after an operating point at tt, ss, ff, sf and fs.
     - ``tests/test_device_sizes.py``: every size used by a schematic is in the table, every allowed size runs at five corners, and pfet_01v8_hvt 0.42/8 is reported as failing.
   * - 2
     - high
     - tnti's always-on nfet gated from VPWR carries 7 uA at tt, so the macro would burn about 118 uW in sleep.
     - tnti_1's always-on nfet (MN2, 0.42/12) has its gate on SLEEP_B, so it is off in sleep. Awake with A = -1 it carries 4.78 uA at tt, held in a window, and asleep the cell draws 0.065 pA there (extracted).
     - cell_leakage rows ``tnti_fight_tt``, ``tnti_fight_ss``, ``tnti_sleep_low_tt`` and ``tnti_sleep_low_ss``. The sleep_leakage study is pending (``plan:bench:sleep_leakage``).
   * - 3
     - high
     - An always-on pfet of tpti drawn as pfet_01v8 changes the slice's leakage by only 3 %, which no budget of the slice can catch.
     - The awake fight current of each cell is held in a window of 0.85 to 1.15 times its design figure. The fault raises the fight of tpti_1 1.23 times at tt and 1.28 times at ss and leaves its sleep current where it was.
     - Fault ``tpti_always_on_svt``, caught by ``lvs`` and by ``tpti_fight_tt`` (3.83 uA against at most 3.6 uA) and ``tpti_fight_ss`` (2.13 uA against at most 1.93 uA).
   * - 4
     - high
     - tpti with an hvt pull-up has VIL - VMID = 0.02 V at tt against a 0.18 V limit, and the full-width hvtp band cannot draw another flavour.
     - tpti_1's pull-up is pfet_01v8_lvt (2 x 0.42/0.35) against a 0.42/3 nfet. The template cuts an hvtp window that stops 0.38 um below the row edge, and the lvt strip sits in a local step of nwell and psdm. The noise margin and the bins are defined together in the specification.
     - Sizing sweep (schematic level). Drawn-check rows drc, lvs and abutment, and the vtc bench on the extracted netlist (``tpti_margin_low`` and ``tpti_margin_high``).
   * - 5
     - high
     - Thresholds set by sizing move apart at sf and fs, so a cell that passes at tt can misread a level at a skew corner.
     - The skew configuration (``signoff/skew.toml``) runs every spec row of the library also at sf and fs, on the extracted netlists. Each miss there is listed with its measured value. The case holds for our cells: tsti_1's mid output is 0.761 V at tt and 0.905 V at ss, but 0.585 V at sf and 1.448 V at fs, and tpti_1's high margin falls to 0.136 V at fs. A tsti with a decoded mid is not built yet.
     - ``signoff run signoff/skew.toml --only spec`` in CI, and the ``skew:spec:*`` rows of the pending list.
   * - 6
     - medium
     - A tdff2 that powers up holding (P, N) = (0, 1) turns on both rail devices of a plain tdrv.
     - tdrv_1 turns its pull-up on only for (0, 0) and its pull-down only for (1, 1), and sends (0, 1) to VMID through a path of its own, which holds Y within 0.003 VPWR of VMID at every corner run (levels bench). That path lacks the nfet half of a transmission gate. The slice's sleep figure for that pair waits for the sleep_leakage bench.
     - levels and cell_leakage benches; ``plan:tdrv_1:illegal_pair_gate``, ``plan:bench:sleep_leakage``.
   * - 7
     - medium
     - Transitions into and out of the mid level are not in Liberty and are about ten times slower than rail edges.
     - Trit pins are characterised rail to rail. The mid_timing bench times tdrv_1's entry into the mid bin and the hold path from a tdff2_1 clock edge through tdrv_1 and a decoder pair, which sets the macro's clock period at 6 ns. tsti_1, tsw_1 and tmux3_1 are not in it yet.
     - ``tdrv_mid_settle`` and ``hold_path`` rows; ``plan:bench:mid_timing``.
   * - 8
     - high
     - Characterisation as first planned (a process per point, 7 by 7 constraint tables) does not fit the CI budget.
     - One ngspice process per worker that loops over its points, one thread, one run folder per worker, and a run cap per cell of twice the planned runs. Constraint tables are 3 by 3, each search warm-started from its neighbour with 6 halvings, and the two flops of tdff2_1 are searched side by side in the same runs, then each bit alone. With the side-by-side search only, tdff2_1 took 718 runs and 221 s at tt and 766 runs and 247 s at ss on 2 workers, and the whole CI 1113 s on 2 cores. The CI budget is split again in the specification, section CI and budgets.
     - ``tests/test_characterize.py`` and ``tests/test_constraints.py`` (run cap just past its limit, a search that never flips, a bound past the range, searches side by side in both orders, garbled and missing netlists, one setup figure of tdff2_1 against a 1 ps search).
   * - 9
     - medium
     - The storage part of the sleep current differs by about 1 pA between states, below ngspice's default tolerance on the total.
     - Not built yet. The cell_leakage bench already runs its operating points with reltol 1e-6, abstol 1e-15 and gmin 1e-15.
     - ``plan:bench:sleep_leakage``.
   * - 10
     - low
     - A tap every 28 sites cannot be kept next to wide cells.
     - The tap policy is stated by distance (10 um) and no cell may be wider than 20 um, which ``template.width_for`` enforces.
     - ``tests/test_draw.py``. The tiler test is pending (``plan:macro:tritbank_8``).

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 30 30

   * - case
     - what held for the plan
     - what we did
     - covered by
   * - 1
     - The always-on devices of the decoders keep fighting in sleep, so every slice draws microamps where the stored bits need picoamps.
     - Each always-on device has its gate on a sleep pin (SLEEP on tpti_1, SLEEP_B on tnti_1) and is off in sleep. Parked at -1 and asleep, tpti_1 draws 0.049 pA and tnti_1 0.065 pA at tt (extracted). tmux3's decoder will reuse these cells.
     - cell_leakage rows ``tpti_sleep_low_*``, ``tpti_sleep_high_*``, ``tnti_sleep_low_*`` and ``tnti_sleep_high_*``. The slice-level figure is pending (``plan:bench:sleep_leakage``).
   * - 2
     - The stock flow may buffer trit nets with binary kit cells, and every check would still pass.
     - Not built yet. The block must turn off port buffering, set dont_touch on trit nets and on instances with a trit pin (finding 11), and fail its build if a trit net reaches a kit cell.
     - ``review:2:trit_buffers``.
   * - 3
     - The plan's rail bins accept a +1 that a tpti reads as 0, and a -1 that a tnti reads as 0.
     - Fixed in the specification and the levels bench: the +1 bin starts at the worst tpti VIH plus 0.1 VPWR and the -1 bin ends at the worst tnti VIL minus 0.1 VPWR, both taken from decoder sweeps inside the same bench at each corner. Every output of tpti_1, tnti_1 and tsti_1 lands in the bin of its Verilog model at tt and ss. The companion rule on the mid bin is not met and is listed (``own:mid_bin_rule``).
     - ``levels_mismatches`` row (levels bench).
   * - 4
     - No row runs the macro in hold or with a trit 0, so a slice wired to shift in hold would pass.
     - Not built yet. The macro will get a clocked bench on its extracted netlist that loads, holds over several edges and shifts, and compares every Q.
     - ``review:4:macro_hold``.
   * - 5
     - The clock period is taken from the Q path and misses the slower path from OP through the Jk decoder.
     - Not built yet. mid_timing will time every OP change to and from 0 with data at each level and set the period and OP setup from the worst.
     - ``review:5:op_path``.
   * - 6
     - A heavy load on Q slows the mid level inside the hold loop, and nothing limits it.
     - tdrv_1 states 50 fF on Q, the decoder pair included, and mid_timing and swing run with it. tsti_1, tsw_1 and tmux3_1 state none yet, and the block's extracted loads are not checked against it.
     - ``review:6:q_load``.

Findings of the second review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - severity
     - failing case
     - fix, or reason for none
     - covered by
   * - 11
     - high
     - dont_touch on every tritbank instance stops clock tree synthesis.
     - Not built yet. dont_touch goes only on trit nets and on instances with a trit pin.
     - The routed block in CI, run through CTS (``tritbank:routed``).
   * - 12
     - high
     - The kit's section named sf gives a faster nfet and a slower pfet than tt, and the skew study ran each section at one voltage and temperature only (sf at 1.60 V and 100 C, fs at 1.80 V and 25 C).
     - Not built yet, and kept as an issue of its own. Each skew section will run at both voltage and temperature points, with a test that reads which device each section slows.
     - ``own:skew_points``.
   * - 13
     - medium
     - The parked state is a load, so a clock edge that comes before OP is back at 0 loses the stored word.
     - Not built yet. The order of entry into sleep and exit from it will be stated, and a transient bench will run a whole sleep cycle.
     - ``plan:bench:sleep_leakage``.
   * - 14
     - low
     - A tpti whose always-on gate is tied to VGND instead of SLEEP passes every awake row.
     - cell_leakage rows asleep at the fighting rail of each decoder. With the gate of MP2 moved to VGND in the extracted netlist, the bench gave 3.12 uA asleep at A = +1 at tt against the 9.4 nA budget, and every awake figure stayed the same.
     - ``tpti_sleep_high_tt`` and ``tpti_sleep_high_ss``, and for tnti_1 ``tnti_sleep_low_tt`` and ``tnti_sleep_low_ss``.

Decisions
---------

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - decision
     - reason
     - covered by
   * - tpti_1 keeps an always-on pfet_01v8_hvt (MP2, 0.42/5) from VPWR to Y, with its gate on SLEEP.
     - Awake the cell is the reference circuit. SLEEP at VPWR turns MP2 off, so the 1.84 uA fight at A = +1 (tt) stops in sleep, and the skewed inverter alone holds Y within 10 % of a rail with A at a rail.
     - ``tpti_fight_tt``, ``tpti_fight_ss``, ``tpti_sleep_high_tt``, ``tpti_sleep_high_ss``, the asleep cases of the levels bench, and the fault ``tpti_always_on_svt``.
   * - tnti_1 keeps an always-on nfet_01v8 (MN2, 0.42/12) from Y to VGND, with its gate on SLEEP_B.
     - Awake the cell is the reference circuit. SLEEP_B at 0 V turns MN2 off, so the 4.78 uA fight at A = -1 (tt) stops in sleep, and the skewed inverter alone holds Y within 10 % of a rail with A at a rail.
     - ``tnti_fight_tt``, ``tnti_fight_ss``, ``tnti_sleep_low_tt``, ``tnti_sleep_low_ss`` and the asleep cases of the levels bench.
   * - tdff2_1's setup and hold entries cover both bits moving together and each bit moving alone as in a trit change.
     - One bit alone needs up to 54 ps more hold at ss.
     - Bench ``flop_alone``, row ``tdff2_alone``.
   * - tpti_1 and tsti_1 keep pull-ups that are not pfet_01v8_hvt, listed as ``own:pull_up_flavour``.
     - No hvt tpti met both margins within max_transition, and every hvt tsti worsened a listed skew miss by more than a tenth.
     - ``python3 -m tritbank.pull_ups`` and ``tests/test_pull_ups.py``.
