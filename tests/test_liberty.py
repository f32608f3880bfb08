from decimal import Decimal

import pytest

from conftest import CASES
from erdal import liberty

SAMPLE = CASES / "sample_typ.lib"
GRID = CASES / "grid_typ.lib"


def test_read_cells_in_order():
    library = liberty.read(SAMPLE)
    assert library.name == "erdal_typ"
    assert [cell.name for cell in library.children("cell")] == ["erdal_bias_1", "erdal_latch_1", "erdal_buf_1"]


def test_simple_and_complex_attributes():
    library = liberty.read(SAMPLE)
    assert library.simple("time_unit") == "1ns"
    assert library.simple("nom_voltage") == "3.3"
    assert library.complex("capacitive_load_unit") == ["1", "pf"]
    template = library.child("lu_table_template", "delay_4x4")
    assert template.complex("index_1") == ["0.005, 0.010, 0.020, 0.040"]
    pin = library.child("cell", "erdal_latch_1").child("pin", "CLK")
    assert pin.simple("complementary_pin") == "CLK_N"


def test_group_with_two_names_and_one_with_none():
    cell = liberty.read(SAMPLE).child("cell", "erdal_latch_1")
    assert cell.children("latch")[0].names == ["IQ", "IQN"]
    assert cell.children("leakage_power")[0].names == []


def test_continued_values_and_comments():
    library = liberty.read(GRID)
    pin = library.child("cell", "erdal_buf_1").child("pin", "Y")
    table = pin.children("timing")[0].children("cell_rise")[0]
    assert table.complex("values") == [
        "0.0142, 0.0168, 0.0241, 0.0427", "0.0150, 0.0175, 0.0249, 0.0436", "0.0173, 0.0199, 0.0272, 0.0458",
        "0.0226, 0.0251, 0.0325, 0.0510"]
    # lines after the continuations and the comment of three lines keep their numbers
    assert pin.children("timing")[0].children("cell_fall")[0].line == 66


def test_comment_spanning_lines_keeps_line_numbers():
    text = "library (x) {\n  /* one\n  two */\n  time_unit : \"1ps\";\n  bad;\n}\n"
    with pytest.raises(liberty.LibertyError, match=r"^case:5: ';' where '\(' is expected"):
        liberty.parse(text, "case")


def test_garbled_file_names_file_and_line():
    with pytest.raises(liberty.LibertyError, match=r"garbled_typ.lib:11: 'function' where ';' after direction"):
        liberty.read(CASES / "garbled_typ.lib")


def test_missing_file(tmp_path):
    with pytest.raises(liberty.LibertyError, match="absent.lib: No such file"):
        liberty.read(tmp_path / "absent.lib")


@pytest.mark.parametrize("text, message", [
    ('library (x) {\n  time_unit : "1ps;\n}\n', r"case:2: a string runs past the end of its line"),
    ('library (x) {\n  /* open\n}\n', r"case:2: a comment that is never closed"),
    ('library (x) {\n  cell (y) {\n', r"case:2: cell \(y\) is never closed"),
    ('library (x) {\n  index_1 ("5, 12") \\ x\n}\n', r"case:2: a backslash that does not end the line"),
    ('library (x) {\n}\n}\n', r"case:3: '}' after the end of the library"),
    ('time_unit : "1ps";\n', r"case:1: the file does not start with a library group"),
    ('library (x) {\n  voltage_map (VCC 3.3);\n}\n', r"case:2: '3.3' where ',' or '\)' is expected"),
    ('library (x) {\n  time_unit : ;\n}\n', r"case:2: ';' where a value is expected"),
    ('library (x) {\n  time_unit : "1ps"', r"case:2: the file ends where ';' after time_unit is expected"),
    ('', r"case:1: the file ends where an attribute or a group is expected"),
])
def test_unreadable_text(text, message):
    with pytest.raises(liberty.LibertyError, match=message):
        liberty.parse(text, "case")


def test_attribute_given_twice():
    library = liberty.parse('library (x) {\n  time_unit : "1ps";\n  time_unit : "1ns";\n}\n', "case")
    with pytest.raises(liberty.LibertyError, match="case:3: time_unit is given twice"):
        library.simple("time_unit")


def test_simple_read_as_complex_fails():
    library = liberty.parse('library (x) {\n  time_unit : "1ps";\n}\n', "case")
    with pytest.raises(liberty.LibertyError, match="case:2: time_unit is a simple attribute here"):
        library.complex("time_unit")


def test_missing_attribute():
    library = liberty.parse("library (x) {\n}\n", "case")
    with pytest.raises(liberty.LibertyError, match="case:1: library \\(x\\) has no time_unit"):
        library.simple("time_unit")


def test_numbers():
    assert liberty.numbers("5, 12, 30.5, 1e2, -0.5", "case") == [
        Decimal("5"), Decimal("12"), Decimal("30.5"), Decimal("100"), Decimal("-0.5")]


@pytest.mark.parametrize("text", ["5, 1x", "5,, 12", "NaN", "Infinity", "1_000", ""])
def test_numbers_reject_garbled_lists(text):
    with pytest.raises(liberty.LibertyError, match="case: .* is not a list of numbers"):
        liberty.numbers(text, "case")


# UNITS

@pytest.mark.parametrize("text, quantity, scale", [
    ("1ns", "time", 1e-9), ("1ps", "time", 1e-12), ("100ps", "time", 1e-10), ("1 ns", "time", 1e-9),
    ("1pf", "capacitance", 1e-12), ("1ff", "capacitance", 1e-15), ("1pF", "capacitance", 1e-12),
    ("1pW", "power", 1e-12), ("1uW", "power", 1e-6), ("1mW", "power", 1e-3), ("10nW", "power", 1e-8),
    ("1V", "voltage", 1.0), ("1mV", "voltage", 1e-3),
])
def test_scale_of_each_unit(text, quantity, scale):
    assert liberty.scale(text, quantity) == pytest.approx(scale, rel=1e-12, abs=0)


@pytest.mark.parametrize("text, quantity", [
    ("1nV", "time"), ("1xs", "time"), ("ns", "time"), ("0ns", "time"), ("-1ns", "time"), ("1 week", "time"),
    ("1pa", "power"), ("1MW", "power"), ("1ps", "capacitance"), ("1pico", "capacitance"), ("", "voltage"),
])
def test_unknown_unit_fails(text, quantity):
    with pytest.raises(liberty.LibertyError, match=f"case: '{text}' is not a unit of {quantity} that is read"):
        liberty.scale(text, quantity, "case")


def test_units_of_the_sample():
    assert liberty.units(liberty.read(SAMPLE)) == {"time": 1e-9, "capacitance": 1e-12, "leakage": 1e-12,
                                                   "energy": 1e-12}


HEADER = ('library (x) {{\n  time_unit : "{time}";\n  voltage_unit : "{volts}";\n  capacitive_load_unit ({load});\n'
          '  leakage_power_unit : "{power}";\n}}\n')


def test_units_of_another_header():
    # energy is the load unit times the voltage unit squared: 1 fF and 1 mV give 1e-21 J
    library = liberty.parse(HEADER.format(time="1ps", volts="1mV", load="1, ff", power="1uW"), "case")
    found = liberty.units(library)
    assert found["time"] == pytest.approx(1e-12, rel=1e-12, abs=0)
    assert found["capacitance"] == pytest.approx(1e-15, rel=1e-12, abs=0)
    assert found["leakage"] == pytest.approx(1e-6, rel=1e-12, abs=0)
    assert found["energy"] == pytest.approx(1e-21, rel=1e-12, abs=0)


@pytest.mark.parametrize("attribute", ["time_unit", "voltage_unit", "capacitive_load_unit", "leakage_power_unit"])
def test_units_with_an_attribute_missing_fail(attribute):
    text = HEADER.format(time="1ns", volts="1V", load="1, pf", power="1pW")
    text = "\n".join(line for line in text.splitlines() if attribute not in line) + "\n"
    with pytest.raises(liberty.LibertyError, match=rf"case:1: library \(x\) has no {attribute}"):
        liberty.units(liberty.parse(text, "case"))


@pytest.mark.parametrize("load, message", [
    ("1, pf, 2", r"case:4: capacitive_load_unit must be \(number, ff or pf\)"),
    ("1, ps", r"case:4: '1ps' is not a unit of capacitance"),
    ("one, pf", r"case:4: 'onepf' is not a unit of capacitance"),
])
def test_garbled_load_unit_fails(load, message):
    library = liberty.parse(HEADER.format(time="1ns", volts="1V", load=load, power="1pW"), "case")
    with pytest.raises(liberty.LibertyError, match=message):
        liberty.units(library)
