import shutil
import subprocess
from decimal import Decimal

import pytest

from conftest import CASES
from erdal import liberty, verilog

SAMPLE = CASES / "sample_typ.lib"
GRID = CASES / "grid_typ.lib"


def variant(tmp_path, case, old, new):
    """A copy of a case file with one passage replaced."""
    text = (CASES / case).read_text()
    assert text.count(old) == 1, f"'{old}' must occur once in {case}"
    path = tmp_path / case
    path.write_text(text.replace(old, new))
    return path


def lines(text):
    return [line.strip() for line in text.splitlines()]


def iverilog():
    # a missing simulator is a failure, never a skip
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed on PATH")


# DELAYS AT THE POINT

def test_delay_is_the_table_entry_at_the_stated_point():
    texts, _skipped = verilog.models(GRID)
    # cell_rise row 12 ps, column 45 fF is 24.9 ps, and cell_fall there is 23.6 ps
    assert "(A => Y) = (0.0249, 0.0236);" in lines(texts["erdal_buf_1"])


def test_edge_arc_delay_at_the_stated_point():
    texts, _skipped = verilog.models(GRID)
    assert "(posedge CLK => (Q +: D)) = (0.0353, 0.0340);" in lines(texts["erdal_latch_1"])


@pytest.mark.parametrize("transition, load, path", [
    (5, 15, "(A => Y) = (0.0168, 0.0159);"),
    (30, 120, "(A => Y) = (0.0458, 0.0433);"),
    (75, 5, "(A => Y) = (0.0226, 0.0220);"),
    ("12.0", Decimal("45.00"), "(A => Y) = (0.0249, 0.0236);"),
])
def test_point_is_a_parameter(transition, load, path):
    texts, _skipped = verilog.models(GRID, transition=transition, load=load)
    assert path in lines(texts["erdal_buf_1"])
    assert f"// delays: cell_rise and cell_fall at {transition} ps input transition and {load} fF load" in lines(
        texts["erdal_buf_1"])


@pytest.mark.parametrize("transition, load, message", [
    (12.5, 45, r"grid_typ.lib:\d+: 12.5 is not a grid point of cell_rise index_1 \(input_net_transition"),
    (12, 45.5, r"grid_typ.lib:\d+: 45.5 is not a grid point of cell_rise index_2 \(total_output_net_capacitance"),
    (76, 45, r"76 is not a grid point"),
    (4, 45, r"4 is not a grid point"),
])
def test_point_off_the_grid_fails(transition, load, message):
    with pytest.raises(verilog.VerilogError, match=message):
        verilog.models(GRID, transition=transition, load=load)


def test_default_point_is_not_on_the_sample_grid():
    with pytest.raises(verilog.VerilogError, match=r"sample_typ.lib:64: 12 is not a grid point"):
        verilog.models(SAMPLE)


def test_point_that_is_no_number_fails():
    with pytest.raises(verilog.VerilogError, match="the input transition 'fast' is not a number"):
        verilog.models(GRID, transition="fast")


def test_table_with_own_index_scalar_and_one_axis():
    texts, _skipped = verilog.models(CASES / "own_index_typ.lib")
    text = lines(texts["erdal_buf_1"])
    assert "(A => Y) = (0.0249, 0.02365);" in text
    assert "(A => Y_N) = (0.0253, 0.0245);" in text


def test_scalar_table_with_two_entries_fails(tmp_path):
    path = variant(tmp_path, "own_index_typ.lib", '(scalar) { values ("23.65"); }', '(scalar) { values ("23.65, 24"); }')
    with pytest.raises(verilog.VerilogError, match=r"own_index_typ.lib:\d+: cell_fall values do not match its index"):
        verilog.models(path)


def test_short_row_fails(tmp_path):
    path = variant(tmp_path, "grid_typ.lib", '"15.0, 17.5, 24.9, 43.6"', '"15.0, 17.5, 24.9"')
    with pytest.raises(verilog.VerilogError, match=r"grid_typ.lib:59: cell_rise values do not match its index"):
        verilog.models(path)


def test_garbled_entry_fails(tmp_path):
    path = variant(tmp_path, "grid_typ.lib", '"15.0, 17.5, 24.9, 43.6"', '"15.0, 17.5, 24,9, 43.6"')
    with pytest.raises(verilog.VerilogError, match=r"grid_typ.lib:59: cell_rise values do not match"):
        verilog.models(path)
    path = variant(tmp_path, "grid_typ.lib", '"15.0, 17.5, 24.9, 43.6"', '"15.0, 17.5, 24.9x, 43.6"')
    with pytest.raises(liberty.LibertyError, match=r"grid_typ.lib:59: .* is not a list of numbers"):
        verilog.models(path)


def test_undefined_template_fails(tmp_path):
    path = variant(tmp_path, "grid_typ.lib", "lu_table_template (delay_4x4)", "lu_table_template (delay_5x5)")
    with pytest.raises(verilog.VerilogError, match="uses template delay_4x4, which the library does not define"):
        verilog.models(path)


@pytest.mark.parametrize("picoseconds, text", [
    ("24.9", "0.0249"), ("10", "0.010"), ("1.2e1", "0.012"), ("-1.5", "-0.0015"), ("0.0005", "0.0000005"),
])
def test_nanoseconds(picoseconds, text):
    assert verilog.nanoseconds(Decimal(picoseconds)) == text


# SETUP AND HOLD

def test_setup_takes_the_rise_table_when_it_is_greater():
    texts, _skipped = verilog.models(GRID)
    # rise_constraint greatest 7.5 ps, fall_constraint greatest 6.25 ps
    assert "$setup(D, negedge CLK, 0.0075);" in lines(texts["erdal_latch_1"])


def test_hold_takes_the_fall_table_when_it_is_greater():
    texts, _skipped = verilog.models(GRID)
    # rise_constraint greatest 3.0 ps, fall_constraint greatest 4.5 ps
    assert "$hold(negedge CLK, D, 0.0045);" in lines(texts["erdal_latch_1"])


def test_rising_clock_checks(tmp_path):
    path = variant(tmp_path, "grid_typ.lib", "timing_type : setup_falling;", "timing_type : setup_rising;")
    texts, _skipped = verilog.models(path)
    assert "$setup(D, posedge CLK, 0.0075);" in lines(texts["erdal_latch_1"])


def test_setup_without_fall_table_fails(tmp_path):
    text = (CASES / "grid_typ.lib").read_text()
    start = text.index('fall_constraint (constraint_4x4) { values ("3.0')
    end = text.index("\n", start)
    path = tmp_path / "grid_typ.lib"
    path.write_text(text[:start] + text[end:])
    with pytest.raises(verilog.VerilogError, match="timing of D has no fall_constraint"):
        verilog.models(path)


# CELLS AND PORTS

def test_ports_in_the_order_of_the_cell_list():
    texts, _skipped = verilog.models(GRID)
    text = lines(texts["erdal_latch_1"])
    assert "module erdal_latch_1 (D, D_N, CLK, CLK_N, Q, Q_N, VCC, VEE, VCS, VBB);" in text
    assert text[text.index("input D, D_N, CLK, CLK_N;") + 1:][:2] == ["output Q, Q_N;", "input VCC, VEE, VCS, VBB;"]


def test_header_lines():
    texts, _skipped = verilog.models(GRID)
    for text in texts.values():
        first, second = text.splitlines()[:2]
        assert first == "// Generated by erdal.verilog from the typical Liberty, and must not be edited."
        assert second == "`timescale 1ns/1fs"


def test_one_path_for_every_timing_group():
    library = liberty.read(GRID)
    texts, _skipped = verilog.models(GRID)
    for cell in library.children("cell"):
        if cell.name not in texts:
            continue
        groups = sum(len(pin.children("timing")) for pin in cell.children("pin"))
        body = texts[cell.name].split("  specify\n")[1].split("  endspecify\n")[0]
        assert len(lines(body)) == groups, cell.name
    assert len([line for line in lines(texts["erdal_or2_1"]) if line.startswith("(")]) == 4


def test_bias_cell_is_skipped_by_name(tmp_path):
    written, skipped = verilog.write(GRID, tmp_path / "out")
    assert skipped == ["erdal_bias_1"]
    assert sorted(path.name for path in written) == ["erdal_buf_1.v", "erdal_latch_1.v", "erdal_or2_1.v"]
    assert not (tmp_path / "out" / "erdal_bias_1.v").exists()


def test_cell_missing_from_cell_list_fails():
    with pytest.raises(verilog.VerilogError, match="unknown_cell_typ.lib:4: cell erdal_nand2_1 is not in erdal.cells"):
        verilog.models(CASES / "unknown_cell_typ.lib")


def test_missing_file_fails(tmp_path):
    with pytest.raises(liberty.LibertyError, match="absent.lib: No such file"):
        verilog.models(tmp_path / "absent.lib")


def test_garbled_liberty_fails():
    with pytest.raises(liberty.LibertyError, match="garbled_typ.lib:8: 'function' where ';' after direction"):
        verilog.models(CASES / "garbled_typ.lib")


@pytest.mark.parametrize("old, new, message", [
    ('time_unit : "1ps";', 'time_unit : "1ns";', r"grid_typ.lib:4: time_unit is 1ns, and only 1ps is read"),
    ("capacitive_load_unit (1, ff);", "capacitive_load_unit (1, pf);",
     r"grid_typ.lib:7: capacitive_load_unit is \(1, pf\), and only \(1, ff\) is read"),
    ('function : "!(A | B)";', 'function : "!(A | C)";', r"C is not an input or a state of the cell"),
    ('function : "!(A | B)";', "", r"output Y_N of erdal_or2_1 has no function"),
    ("pin (B) { direction : input;", "pin (B) { direction : output;",
     r"erdal_or2_1 pin B is output here and input in erdal.cells"),
    ("pin (B) { direction : input; capacitance : 3; }", "",
     r"erdal_or2_1 has no pin B in the Liberty"),
    ("pin (D_N) {", "pin (D_X) {", r"erdal_latch_1 has no pin D_X in erdal.cells"),
    ("timing_type : hold_falling;", "timing_type : recovery_falling;", r"timing_type recovery_falling is not modelled"),
    ('related_pin : "B";\n        timing_sense : positive_unate;', 'related_pin : "A B";\n        timing_sense : positive_unate;',
     r"timing of Y must name one related_pin, not 'A B'"),
    ('related_pin : "B";\n        timing_sense : positive_unate;', 'related_pin : "Y_N";\n        timing_sense : positive_unate;',
     r"related_pin Y_N of Y is not an input of the cell"),
    ('related_pin : "B";\n        timing_sense : positive_unate;', 'related_pin : "B";\n        when : "A";',
     r"timing of Y has when, which the model cannot express"),
    ("latch (IQ, IQN) {", "ff (IQ, IQN) {", r"erdal_latch_1 has a ff group, which is not modelled"),
    ('latch (IQ, IQN) { enable : "CLK"; data_in : "D"; }', "",
     r"grid_typ.lib:165: function \"IQ\": IQ is not an input or a state of the cell"),
    ('related_pin : "B";\n        timing_sense : positive_unate;', 'related_pin : "B";\n        timing_type : rising_edge;',
     r"rising_edge arc on Y, but erdal_or2_1 has no latch group"),
    ('data_in : "D"; }', 'data_in : "D"; clear : "D_N"; }', r"latch attribute clear is not modelled"),
    ('function : "IQ";', 'function : "IQ & D";', r"Q has an edge arc, but its function is not a latch state"),
    ("pin (VCS) { direction : output; }", 'pin (VCS) { direction : output; function : "1"; }',
     r"bias pin VCS has a function"),
])
def test_unmodelled_or_inconsistent_liberty_fails(tmp_path, old, new, message):
    path = variant(tmp_path, "grid_typ.lib", old, new)
    with pytest.raises((verilog.VerilogError, liberty.LibertyError), match=message):
        verilog.models(path)


def test_nothing_is_written_when_one_cell_fails(tmp_path):
    path = variant(tmp_path, "grid_typ.lib", "timing_type : hold_falling;", "timing_type : recovery_falling;")
    with pytest.raises(verilog.VerilogError):
        verilog.write(path, tmp_path / "out")
    assert not (tmp_path / "out").exists()


# FUNCTIONS

@pytest.mark.parametrize("function, text", [
    ("A", "A"),
    ("!A", "!A"),
    ("(A | B)", "A | B"),
    ("!(A | B)", "!(A | B)"),
    ("A & B", "A & B"),
    ("A ^ B", "A ^ B"),
    ("((A))", "A"),
    ("!(A & B) | C", "!(A & B) | C"),
    ("A | B & C", "A | (B & C)"),
    ("A & B | C", "(A & B) | C"),
    ("A ^ B & C", "(A ^ B) & C"),
    ("A & (B ^ C)", "A & (B ^ C)"),
    ("A | B | C", "A | B | C"),
    ("!!A", "!!A"),
    ("A'", "!A"),
    ("A B", "A & B"),
    ("A * B + C", "(A & B) | C"),
    ("A | 0", "A | 1'b0"),
])
def test_function(function, text):
    assert verilog.expression(function, ["A", "B", "C"]) == text


@pytest.mark.parametrize("function, message", [
    ("", "it is empty"),
    ("A | Z", "Z is not an input or a state of the cell"),
    ("(A | B", "a parenthesis is never closed"),
    ("A | B)", "unexpected '\\)'"),
    ("A |", "it ends where an operand is expected"),
    ("A % B", "cannot read function"),
    ("A => B", "cannot read function"),
    ("| A", "unexpected '\\|'"),
    ("2", "cannot read function"),
])
def test_function_that_cannot_be_read_fails(function, message):
    with pytest.raises(verilog.VerilogError, match=message):
        verilog.expression(function, ["A", "B", "C"])


# LATCH

def test_latch_is_level_sensitive():
    texts, _skipped = verilog.models(GRID)
    text = lines(texts["erdal_latch_1"])
    assert "always @*" in text
    assert "if (CLK) IQ = D;" in text
    assert "assign Q = IQ;" in text
    assert "assign Q_N = IQN;" in text
    assert not any("always @(posedge" in line or "always @(negedge" in line for line in text)
    assert "(posedge CLK => (Q_N -: D)) = (0.0355, 0.0342);" in text


TESTBENCH = """`timescale 1ns/1fs
module testbench;
  reg D, CLK;
  wire Q, Q_N;
  erdal_latch_1 dut (.D(D), .D_N(!D), .CLK(CLK), .CLK_N(!CLK), .Q(Q), .Q_N(Q_N),
                     .VCC(1'b1), .VEE(1'b0), .VCS(1'bz), .VBB(1'bz));
  task step(input clock, input data);
    begin
      CLK = clock;
      D = data;
      #1 $display("CLK=%b D=%b Q=%b Q_N=%b", CLK, D, Q, Q_N);
    end
  endtask
  initial begin
    step(1, 1);
    step(1, 0);
    step(1, 1);
    step(0, 1);
    step(0, 0);
    step(0, 1);
    step(0, 0);
    step(1, 0);
    step(0, 0);
    step(0, 1);
    step(1, 1);
    $finish;
  end
endmodule
"""


def simulate(tmp_path, model):
    iverilog()
    (tmp_path / "testbench.v").write_text(TESTBENCH)
    (tmp_path / "erdal_latch_1.v").write_text(model)
    binary = tmp_path / "testbench.vvp"
    subprocess.run(["iverilog", "-gspecify", "-o", str(binary), str(tmp_path / "testbench.v"),
                    str(tmp_path / "erdal_latch_1.v")], check=True, capture_output=True, text=True, timeout=60)
    run = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True, timeout=60)
    return [line for line in run.stdout.splitlines() if line.startswith("CLK=")]


def test_latch_simulation_follows_data_only_while_the_clock_is_high(tmp_path):
    texts, _skipped = verilog.models(GRID)
    steps = simulate(tmp_path, texts["erdal_latch_1"])
    assert steps == [
        "CLK=1 D=1 Q=1 Q_N=0",
        "CLK=1 D=0 Q=0 Q_N=1",
        "CLK=1 D=1 Q=1 Q_N=0",
        "CLK=0 D=1 Q=1 Q_N=0",
        "CLK=0 D=0 Q=1 Q_N=0",
        "CLK=0 D=1 Q=1 Q_N=0",
        "CLK=0 D=0 Q=1 Q_N=0",
        "CLK=1 D=0 Q=0 Q_N=1",
        "CLK=0 D=0 Q=0 Q_N=1",
        "CLK=0 D=1 Q=0 Q_N=1",
        "CLK=1 D=1 Q=1 Q_N=0",
    ]


def test_latch_simulation_catches_an_edge_triggered_model(tmp_path):
    texts, _skipped = verilog.models(GRID)
    wrong = texts["erdal_latch_1"].replace("always @*\n    if (CLK)", "always @(posedge CLK)\n    if (CLK)")
    assert wrong != texts["erdal_latch_1"]
    steps = simulate(tmp_path, wrong)
    assert steps[1] == "CLK=1 D=0 Q=1 Q_N=0"


def test_every_model_compiles(tmp_path):
    iverilog()
    written, _skipped = verilog.write(GRID, tmp_path)
    for path in written:
        run = subprocess.run(["iverilog", "-gspecify", "-o", str(tmp_path / "model.vvp"), str(path)],
                             capture_output=True, text=True, timeout=60)
        assert run.returncode == 0, run.stderr


# COMMAND LINE

def test_command_line_writes_every_logic_cell(tmp_path, capsys):
    assert verilog.main(["--lib", str(GRID), "-o", str(tmp_path / "verilog")]) == 0
    assert sorted(path.name for path in (tmp_path / "verilog").iterdir()) == [
        "erdal_buf_1.v", "erdal_latch_1.v", "erdal_or2_1.v"]
    assert "skipped erdal_bias_1: no output with a function" in capsys.readouterr().out


def test_command_line_takes_the_point(tmp_path):
    assert verilog.main(["--lib", str(GRID), "-o", str(tmp_path), "--transition", "30", "--load", "120"]) == 0
    assert "(A => Y) = (0.0458, 0.0433);" in lines((tmp_path / "erdal_buf_1.v").read_text())


def test_command_line_fails_on_a_garbled_liberty(tmp_path, capsys):
    assert verilog.main(["--lib", str(CASES / "garbled_typ.lib"), "-o", str(tmp_path / "verilog")]) == 1
    assert "verilog: " in capsys.readouterr().err
    assert not (tmp_path / "verilog").exists()
