import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from tritbank import verilog
from tritbank.catalog import CELLS, Cell, Flop, Pin

CASE = Path(__file__).parent / "cases" / "madeup__tt_025C_1v80.lib"
KIT_LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"


def case_with(tmp_path, old, new, count=1):
    text = CASE.read_text()
    assert text.count(old) >= count
    path = tmp_path / "edited.lib"
    path.write_text(text.replace(old, new, count))
    return path


def small_library(tmp_path, variables, index_1, index_2, rows):
    text = f"""library ("small") {{
    lu_table_template ("grid") {{
        variable_1 : "{variables[0]}";
        variable_2 : "{variables[1]}";
    }}
    cell ("tpti_1") {{
        pin ("Y") {{
            timing () {{
                related_pin : "A";
                cell_rise ("grid") {{
                    index_1("{index_1}");
                    index_2("{index_2}");
                    values({", ".join(f'"{row}"' for row in rows)});
                }}
                cell_fall ("grid") {{
                    index_1("{index_1}");
                    index_2("{index_2}");
                    values({", ".join(f'"{row}"' for row in rows)});
                }}
            }}
        }}
    }}
}}
"""
    path = tmp_path / "small.lib"
    path.write_text(text)
    return verilog.read_liberty(path)


# LIBERTY READER

def test_case_arcs_take_middle_entry():
    library = verilog.read_liberty(CASE)
    tpti = verilog.liberty_arc(library, "tpti_1", "A", "Y")
    tnti = verilog.liberty_arc(library, "tnti_1", "A", "Y")
    tsti = verilog.liberty_arc(library, "tsti_1", "A", "Y")
    assert (tpti.rise, tpti.fall) == (0.133, 0.233)
    assert (tnti.rise, tnti.fall) == (0.333, 0.433)
    assert (tsti.rise, tsti.fall) == (0.533, 0.633)
    assert tpti.rise_at == tpti.fall_at == (0.1, 0.005)


def test_kit_inverter_entry_matches_raw_text():
    text = KIT_LIB.read_text()
    start = text.index('cell ("sky130_fd_sc_hd__inv_1")')
    block = text[text.index("cell_rise", start):]
    start = block.index("values(")
    values = block[start:block.index(");", start)]
    rows = re.findall(r'"([^"]*)"', values)
    expected = float(rows[3].split(",")[3])

    arc = verilog.liberty_arc(verilog.read_liberty(KIT_LIB), "sky130_fd_sc_hd__inv_1", "A", "Y")
    assert arc.rise == expected
    assert arc.rise != arc.fall


def test_wide_table_is_not_transposed(tmp_path):
    rows = ["0, 1, 2, 3, 4", "10, 11, 12, 13, 14", "20, 21, 22, 23, 24"]
    library = small_library(tmp_path, (verilog.SLEW, verilog.LOAD),
                            "0.1, 0.2, 0.3", "1, 2, 3, 4, 5", rows)
    arc = verilog.liberty_arc(library, "tpti_1", "A", "Y")
    assert arc.rise == 12.0
    assert arc.rise_at == (0.2, 3.0)


def test_load_first_template_is_turned(tmp_path):
    rows = ["0, 1, 2", "10, 11, 12", "20, 21, 22", "30, 31, 32", "40, 41, 42"]
    library = small_library(tmp_path, (verilog.LOAD, verilog.SLEW),
                            "1, 2, 3, 4, 5", "0.1, 0.2, 0.3", rows)
    arc = verilog.liberty_arc(library, "tpti_1", "A", "Y")
    assert arc.rise == 21.0
    assert arc.rise_at == (0.2, 3.0)


def test_even_count_takes_lower_middle(tmp_path):
    rows = ["0, 1, 2, 3", "10, 11, 12, 13", "20, 21, 22, 23", "30, 31, 32, 33"]
    library = small_library(tmp_path, (verilog.SLEW, verilog.LOAD),
                            "0.1, 0.2, 0.3, 0.4", "1, 2, 3, 4", rows)
    assert verilog.liberty_arc(library, "tpti_1", "A", "Y").rise == 11.0


def test_missing_file_fails(tmp_path):
    with pytest.raises(verilog.LibertyError, match="No such file"):
        verilog.read_liberty(tmp_path / "absent.lib")


def test_missing_cell_fails():
    library = verilog.read_liberty(CASE)
    with pytest.raises(verilog.LibertyError, match="not in the Liberty"):
        verilog.liberty_arc(library, "tpti_2", "A", "Y")


def test_missing_arc_fails(tmp_path):
    library = verilog.read_liberty(case_with(tmp_path, 'related_pin : "A";', 'related_pin : "B";'))
    with pytest.raises(verilog.LibertyError, match="no timing group"):
        verilog.cell_arcs(library, CELLS["tpti_1"])
    verilog.cell_arcs(library, CELLS["tnti_1"])


def test_missing_cell_fall_fails(tmp_path):
    library = verilog.read_liberty(case_with(tmp_path, 'cell_fall ("del_1_7_7")', 'ocv_fall ("del_1_7_7")'))
    with pytest.raises(verilog.LibertyError, match="one cell_fall"):
        verilog.cell_arcs(library, CELLS["tpti_1"])


LAST_ROW = '"0.1600000000, 0.1610000000, 0.1620000000, 0.1630000000, 0.1640000000, 0.1650000000, 0.1660000000"'
EXTRA_ROW = '"0.1700000000, 0.1710000000, 0.1720000000, 0.1730000000, 0.1740000000, 0.1750000000, 0.1760000000"'


@pytest.mark.parametrize("old, new, message", [
    pytest.param('"0.1000000000, 0.1010000000, ', '"0.1010000000, ', "do not fit", id="short row"),
    pytest.param('0.1060000000", \\\n', '0.1060000000, 0.1070000000", \\\n', "do not fit", id="long row"),
    pytest.param(LAST_ROW, f"{LAST_ROW}, {EXTRA_ROW}", "do not fit", id="extra row"),
    pytest.param('"0.1000000000, 0.1010000000, ', '"0.1000000000, 0.10l0000000, ', "not a list of numbers",
                 id="not a number"),
])
def test_garbled_table_fails(tmp_path, old, new, message):
    library = verilog.read_liberty(case_with(tmp_path, old, new))
    with pytest.raises(verilog.LibertyError, match=message):
        verilog.cell_arcs(library, CELLS["tpti_1"])


def test_garbled_file_fails(tmp_path):
    path = case_with(tmp_path, "    cell (\"tnti_1\") {\n", "    cell (\"tnti_1\")\n")
    with pytest.raises(verilog.LibertyError):
        verilog.read_liberty(path)


def test_command_writes_nothing_when_a_cell_fails(tmp_path):
    text = CASE.read_text()
    path = tmp_path / "only_tpti.lib"
    path.write_text(text.replace('cell ("tnti_1")', 'cell ("tnti_9")'))
    assert verilog.main(["--lib", str(path), "--out-dir", str(tmp_path / "cells")]) == 1
    assert not (tmp_path / "cells").exists()


# SIMULATION

def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed"
    return path


def run(command, cwd):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


@pytest.fixture(scope="module")
def models(tmp_path_factory):
    out = tmp_path_factory.mktemp("cells")
    assert verilog.main(["--lib", str(CASE), "--out-dir", str(out)]) == 0
    return {name: out / cell.family / f"{name}.v" for name, cell in CELLS.items()}


def simulate(folder, sources, bench, options=()):
    (folder / "bench.v").write_text(bench)
    run([tool("iverilog"), "-g2012", *options, "-o", "bench.vvp", *map(str, sources), "bench.v"], folder)
    printed = run([tool("vvp"), "-n", "bench.vvp"], folder)
    return dict(line[1:].split() for line in printed.splitlines() if line.startswith("@"))


def truth_bench(module, inputs, vectors, power=False, mid=False):
    """Applies each vector for 1 ns and prints '@label value' of Y."""
    declare = "".join(f"    reg {name};\n" for name in inputs)
    ports = ", ".join(f".{name}({name})" for name in inputs)
    supplies = ""
    if power:
        declare += "    reg VPWR, VGND, VPB, VNB;\n"
        ports += ", .VPWR(VPWR), .VGND(VGND), .VPB(VPB), .VNB(VNB)"
        supplies = "        VPWR = 1; VGND = 0; VPB = 1; VNB = 0;\n"
    if power and mid:
        # VMID at VPWR/2 reads as 0 in a gate-level bench
        declare += "    reg VMID;\n"
        ports += ", .VMID(VMID)"
        supplies += "        VMID = 0;\n"
    steps = ""
    for label, values in vectors:
        assign = " ".join(f"{name} = 1'b{value};" for name, value in zip(inputs, values))
        steps += f"        {assign} #1 $display(\"@{label} %b\", Y);\n"
    return f"""`timescale 1ns / 1ps
module bench;
{declare}    wire Y;
    dut_cell dut (.Y(Y), {ports});
    initial begin
{supplies}{steps}        $finish;
    end
endmodule
""".replace("dut_cell", module)


TRUTH = {
    "tpti_1": {"0": "1", "1": "0", "x": "1", "z": "1"},
    "tnti_1": {"0": "1", "1": "0", "x": "0", "z": "0"},
    "tsti_1": {"0": "1", "1": "0", "x": "x", "z": "x"},
}


@pytest.mark.parametrize("name", sorted(TRUTH))
@pytest.mark.parametrize("options", [(), ("-gspecify",)])
def test_trit_input_truth_table(tmp_path, models, name, options):
    vectors = [(level, [level]) for level in "01xz"]
    printed = simulate(tmp_path, [models[name]], truth_bench(name, ["A"], vectors), options)
    assert printed == TRUTH[name]


@pytest.mark.parametrize("name", sorted(TRUTH))
def test_power_pins(tmp_path, models, name):
    vectors = [(level, [level]) for level in "01xz"]
    bench = truth_bench(name, ["A"], vectors, power=True, mid=CELLS[name].mid_supply)
    bench = bench.replace('$finish;', 'VPWR = 0; #1 $display("@off %b", Y);\n        $finish;')
    printed = simulate(tmp_path, [models[name]], bench, ["-DUSE_POWER_PINS"])
    assert printed == {**TRUTH[name], "off": "x"}


@pytest.mark.parametrize("name, rise, fall", [("tpti_1", 0.133, 0.233), ("tnti_1", 0.333, 0.433), ("tsti_1", 0.533, 0.633)])
def test_specify_delays(tmp_path, models, name, rise, fall):
    text = models[name].read_text()
    assert f"(A => Y) = ({rise}, {fall});" in text

    bench = f"""`timescale 1ns / 1ps
module bench;
    reg A;
    wire Y;
    {name} dut (.Y(Y), .A(A));
    initial begin
        A = 1; #1;
        A = 0; #({rise} * 0.9) $display("@rise_early %b", Y); #({rise} * 0.2) $display("@rise_late %b", Y);
        #1;
        A = 1; #({fall} * 0.9) $display("@fall_early %b", Y); #({fall} * 0.2) $display("@fall_late %b", Y);
        $finish;
    end
endmodule
"""
    timed = simulate(tmp_path, [models[name]], bench, ["-gspecify"])
    assert timed == {"rise_early": "0", "rise_late": "1", "fall_early": "1", "fall_late": "0"}
    untimed = simulate(tmp_path, [models[name]], bench)
    assert untimed == {"rise_early": "1", "rise_late": "1", "fall_early": "0", "fall_late": "0"}


def power_ports(text):
    block = re.search(r"`ifdef USE_POWER_PINS\n(.*?)`endif", text, re.S)[1]
    return re.findall(r"input\s+wire (\w+)", block)


def test_vmid_is_a_power_pin(models):
    mid = sorted(name for name, cell in CELLS.items() if cell.mid_supply)
    assert mid == ["tdrv_1", "tsti_1"]
    for name in mid:
        assert power_ports(models[name].read_text()) == ["VPWR", "VGND", "VPB", "VNB", "VMID"]
    for name in sorted(set(CELLS) - set(mid)):
        text = models[name].read_text()
        assert power_ports(text) == ["VPWR", "VGND", "VPB", "VNB"]
        assert "VMID" not in text


# Y of tdrv_1 for each (P, N); a mid pair or an unknown bit leaves as x.
PAIRS = {"00": "1", "11": "0", "10": "x", "01": "x", "x0": "x", "1x": "x"}


@pytest.mark.parametrize("options", [(), ("-gspecify",)])
def test_bit_pair_truth_table(tmp_path, models, options):
    vectors = [(pair, list(pair)) for pair in PAIRS]
    printed = simulate(tmp_path, [models["tdrv_1"]], truth_bench("tdrv_1", ["P", "N"], vectors), options)
    assert printed == PAIRS


def test_bit_pair_power_pins(tmp_path, models):
    vectors = [(pair, list(pair)) for pair in PAIRS]
    bench = truth_bench("tdrv_1", ["P", "N"], vectors, power=True, mid=True)
    bench = bench.replace('$finish;', 'VPWR = 0; #1 $display("@off %b", Y);\n        $finish;')
    assert simulate(tmp_path, [models["tdrv_1"]], bench, ["-DUSE_POWER_PINS"]) == {**PAIRS, "off": "x"}


def test_bit_pair_arcs_from_both_bits(models):
    text = models["tdrv_1"].read_text()
    assert "(P => Y) = (0.533, 0.633);" in text
    assert "(N => Y) = (0.633, 0.733);" in text


def test_both_models_together(tmp_path, models):
    bench = """`timescale 1ns / 1ps
module bench;
    reg A;
    wire P, N;
    tpti_1 positive (.Y(P), .A(A));
    tnti_1 negative (.Y(N), .A(A));
    initial begin
        A = 1'bx; #1 $display("@mid %b%b", P, N);
        $finish;
    end
endmodule
"""
    assert simulate(tmp_path, models.values(), bench) == {"mid": "10"}


def test_trit_output_assembly(tmp_path):
    pair = Cell(name="pair_check", family="check", pins=(Pin("P", "input"), Pin("N", "input"), Pin("Y", "output", "trit")),
                function={}, description="bit pair to trit", trit_model={"Y_P": "P", "Y_N": "N"})
    path = tmp_path / "pair_check.v"
    path.write_text(verilog.module_text(pair, [], "tests/test_verilog.py"))
    vectors = [("p0n0", "00"), ("p1n1", "11"), ("p1n0", "10"), ("p0n1", "01"), ("pxn0", "x0"), ("p0nx", "0x")]
    printed = simulate(tmp_path, [path], truth_bench("pair_check", ["P", "N"], vectors))
    assert printed == {"p0n0": "1", "p1n1": "0", "p1n0": "x", "p0n1": "x", "pxn0": "x", "p0nx": "x"}


def test_trit_split_and_assembly_round_trip(tmp_path):
    buffer = Cell(name="trit_check", family="check", pins=(Pin("A", "input", "trit"), Pin("Y", "output", "trit")),
                  function={}, description="trit buffer", trit_model={"Y_P": "A_P", "Y_N": "A_N"})
    path = tmp_path / "trit_check.v"
    path.write_text(verilog.module_text(buffer, [], "tests/test_verilog.py"))
    vectors = [(level, [level]) for level in "01xz"]
    printed = simulate(tmp_path, [path], truth_bench("trit_check", ["A"], vectors))
    assert printed == {"0": "0", "1": "1", "x": "x", "z": "x"}


def test_unknown_signal_in_function_fails():
    broken = Cell(name="broken", family="check", pins=(Pin("A", "input", "trit"), Pin("Y", "output")),
                  function={"Y": "!A"}, description="broken", trit_model={"Y": "B_P"})
    with pytest.raises(ValueError, match="B_P"):
        verilog.module_text(broken, [], "tests/test_verilog.py")


# FLIP-FLOPS

def case_edited(tmp_path, edits):
    text = CASE.read_text()
    for old, new in edits:
        assert old in text
        text = text.replace(old, new, 1)
    path = tmp_path / "edited.lib"
    path.write_text(text)
    return path


def test_flop_specify_takes_middle_entry_and_greater_constraint(models):
    # rise_constraint is the greater one for D0 setup and D1 hold, fall_constraint for D0 hold and D1 setup
    lines = [
        "(posedge CLK => (Q0 +: D0)) = (1.233, 1.333);  // slew 0.1 ns and load 0.005 pF",
        "(posedge CLK => (Q1 +: D1)) = (1.433, 1.533);  // slew 0.1 ns and load 0.005 pF",
        "$setup(D0, posedge CLK, 0.211, notifier_D0);  // rise_constraint at clock slew 0.1 ns and data slew 0.2 ns",
        "$hold(posedge CLK, D0, 0.411, notifier_D0);  // fall_constraint at clock slew 0.1 ns and data slew 0.2 ns",
        "$setup(D1, posedge CLK, 0.611, notifier_D1);  // fall_constraint at clock slew 0.1 ns and data slew 0.2 ns",
        "$hold(posedge CLK, D1, 0.811, notifier_D1);  // rise_constraint at clock slew 0.1 ns and data slew 0.2 ns",
    ]
    text = models["tdff2_1"].read_text()
    specify = re.search(r"\n    specify\n(.*?)    endspecify\n", text, re.S)[1]
    assert specify.splitlines() == [f"        {line}" for line in lines]


def test_data_slew_first_template_is_turned(tmp_path):
    text = CASE.read_text().replace(
        'variable_1 : "related_pin_transition";\n        variable_2 : "constrained_pin_transition";',
        'variable_1 : "constrained_pin_transition";\n        variable_2 : "related_pin_transition";')
    text, count = re.subn(r'index_1\("([^"]*)"\);(\s*)index_2\("(0\.02[^"]*)"\);', r'index_1("\3");\2index_2("\1");', text)
    assert count == 9
    path = tmp_path / "turned.lib"
    path.write_text(text)
    check = verilog.liberty_check(verilog.read_liberty(path), "tdff2_1", "D0", "CLK", "setup")
    assert (check.value, check.table, check.at) == (0.211, "rise_constraint", (0.1, 0.2))


def flop_bench(steps, power=False):
    """tdff2_1 with CLK, D0 and D1 driven by steps, which print '@label Q0Q1'."""
    ports = ".Q0(Q0), .Q1(Q1), .CLK(CLK), .D0(D0), .D1(D1)"
    declare = "    reg CLK, D0, D1;\n"
    supplies = ""
    if power:
        declare += "    reg VPWR, VGND, VPB, VNB;\n"
        ports += ", .VPWR(VPWR), .VGND(VGND), .VPB(VPB), .VNB(VNB)"
        supplies = "        VPWR = 1; VGND = 0; VPB = 1; VNB = 0;\n"
    body = "".join(f"        {step}\n" for step in steps)
    return f"""`timescale 1ns / 1ps
module bench;
{declare}    wire Q0, Q1;
    tdff2_1 dut ({ports});
    initial begin
{supplies}{body}        $finish;
    end
endmodule
"""


def show(label):
    return f'$display("@{label} %b%b", Q0, Q1);'


CAPTURE = [
    f"CLK = 0; D0 = 1; D1 = 0; #5 {show('start')}",
    f"CLK = 1; #5 {show('rise')}",
    f"D0 = 0; D1 = 1; #5 CLK = 0; #5 {show('fall')}",
    f"CLK = 1; #5 {show('next')}",
]


@pytest.mark.parametrize("options", [(), ("-gspecify",)])
def test_flop_captures_on_rising_edge_only(tmp_path, models, options):
    printed = simulate(tmp_path, [models["tdff2_1"]], flop_bench(CAPTURE), options)
    assert printed == {"start": "xx", "rise": "10", "fall": "10", "next": "01"}


def test_flop_clock_to_q_delays(tmp_path, models):
    # Q0 falls at 1.333 ns and Q1 rises at 1.433 ns, then Q0 rises at 1.233 ns and Q1 falls at 1.533 ns.
    steps = [
        "CLK = 0; D0 = 1; D1 = 0; #1 CLK = 1; #5 CLK = 0; D0 = 0; D1 = 1; #5;",
        f"CLK = 1; #1.30 {show('q0_fall_early')} #0.08 {show('q0_fall_late')} #0.09 {show('q1_rise_late')}",
        "#5 CLK = 0; D0 = 1; D1 = 0; #5;",
        f"CLK = 1; #1.20 {show('q0_rise_early')} #0.06 {show('q0_rise_late')}",
        f"#0.24 {show('q1_fall_early')} #0.06 {show('q1_fall_late')}",
    ]
    printed = simulate(tmp_path, [models["tdff2_1"]], flop_bench(steps), ["-gspecify"])
    assert printed == {"q0_fall_early": "10", "q0_fall_late": "00", "q1_rise_late": "01",
                       "q0_rise_early": "01", "q0_rise_late": "11", "q1_fall_early": "11", "q1_fall_late": "10"}


def test_flop_power_pins(tmp_path, models):
    steps = CAPTURE + [
        f"VPWR = 0; #5 {show('off')}",
        f"VPWR = 1; #5 {show('back')}",
        f"CLK = 0; #5 CLK = 1; #5 {show('clocked')}",
    ]
    printed = simulate(tmp_path, [models["tdff2_1"]], flop_bench(steps, power=True), ["-DUSE_POWER_PINS"])
    assert printed == {"start": "xx", "rise": "10", "fall": "10", "next": "01", "off": "xx", "back": "xx",
                       "clocked": "01"}


D0_HOLD_RISE = '"0.3100000000, 0.3110000000, 0.3120000000"'
D0_HOLD_FALL = '"0.4100000000, 0.4110000000, 0.4120000000"'


@pytest.mark.parametrize("edits, message", [
    pytest.param([('timing_type : "setup_rising";', 'timing_type : "non_seq_setup_rising";')],
                 "setup of D0 on CLK: no setup_rising timing group", id="no setup"),
    pytest.param([('timing_type : "hold_rising";', 'timing_type : "non_seq_hold_rising";')],
                 "hold of D0 on CLK: no hold_rising timing group", id="no hold"),
    pytest.param([('timing_type : "rising_edge";', 'timing_type : "falling_edge";')],
                 "arc CLK -> Q0: no rising_edge timing group", id="no clock-to-Q"),
    pytest.param([('fall_constraint ("constraint_3x3")', 'rise_constraint ("constraint_3x3")')],
                 "expected one rise_constraint, found 2", id="two rise constraints"),
    pytest.param([('"0.2100000000, 0.2110000000, 0.2120000000"', '"0.2100000000, 0.2110000000"')],
                 "setup of D0 on CLK rise_constraint: values do not fit a 3x3 table", id="short constraint row"),
    pytest.param([('"0.1100000000, 0.1110000000, 0.1120000000"', '"0.1100000000, nan, 0.1120000000"')],
                 "not a list of numbers", id="nan constraint"),
    pytest.param([("1.2330000000", "1.23.30000000")], "CLK -> Q0 cell_rise values: not a list of numbers",
                 id="garbled clock-to-Q"),
    pytest.param([(D0_HOLD_RISE, '"0.3100000000, -0.0010000000, 0.3120000000"'),
                  (D0_HOLD_FALL, '"0.4100000000, 0.0000000000, 0.4120000000"')],
                 "hold of D0 on CLK fall_constraint: 0 ns at the middle entry", id="zero hold"),
    pytest.param([('next_state : "D0";', 'next_state : "D1";')], "no ff IQ0 clocked on CLK taking D0",
                 id="ff on other data"),
])
def test_flop_liberty_fault_fails(tmp_path, capsys, edits, message):
    path = case_edited(tmp_path, edits)
    assert verilog.main(["--lib", str(path), "--out-dir", str(tmp_path / "cells")]) == 1
    printed = capsys.readouterr().err
    assert printed.count("\n") == 1 and message in printed
    assert not (tmp_path / "cells").exists()


def test_least_positive_hold_is_written(tmp_path):
    path = case_edited(tmp_path, [(D0_HOLD_RISE, '"0.3100000000, -0.0010000000, 0.3120000000"'),
                                  (D0_HOLD_FALL, '"0.4100000000, 0.0010000000, 0.4120000000"')])
    assert verilog.main(["--lib", str(path), "--out-dir", str(tmp_path / "cells"), "--cells", "tdff2_1"]) == 0
    assert "$hold(posedge CLK, D0, 0.001, notifier_D0);" in (tmp_path / "cells/tdff2/tdff2_1.v").read_text()


CLK, D0 = Pin("CLK", "input"), Pin("D0", "input")


@pytest.mark.parametrize("inputs, function, message", [
    pytest.param((CLK, D0, Pin("EN", "input")), {"Q0": "IQ0"}, "inputs must be the clock and the data pins",
                 id="extra input"),
    pytest.param((CLK, D0), {"Q0": "!IQ0"}, "exactly one flop state", id="inverted output"),
    pytest.param((CLK, Pin("D0", "input", "trit")), {"Q0": "IQ0"}, "trit pins", id="trit data"),
])
def test_unwritable_flop_cell_fails(inputs, function, message):
    broken = Cell(name="broken", family="check", pins=inputs + (Pin("Q0", "output"),), function=function,
                  description="broken", clock="CLK", flops=(Flop("IQ0", "D0", "Q0"),))
    with pytest.raises(ValueError, match=message):
        verilog.module_text(broken, [], "tests/test_verilog.py")


# YOSYS

@pytest.mark.parametrize("options", ["", "-lib", "-DUSE_POWER_PINS", "-lib -DUSE_POWER_PINS"])
def test_yosys_reads_models(tmp_path, models, options):
    for path in models.values():
        log = run([tool("yosys"), "-q", "-p", f"read_verilog {options} {path}"], tmp_path)
        assert "ERROR" not in log
    run([tool("yosys"), "-q", "-p", f"read_verilog {options} {' '.join(map(str, models.values()))}"], tmp_path)
