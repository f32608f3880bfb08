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
    assert library.simple("time_unit") == "1ps"
    assert library.simple("nom_voltage") == "3.3"
    assert library.complex("capacitive_load_unit") == ["1", "ff"]
    template = library.child("lu_table_template", "delay_4x4")
    assert template.complex("index_1") == ["5, 10, 20, 40"]


def test_group_with_two_names_and_one_with_none():
    cell = liberty.read(SAMPLE).child("cell", "erdal_latch_1")
    assert cell.children("latch")[0].names == ["IQ", "IQN"]
    assert cell.children("leakage_power")[0].names == []


def test_continued_values_and_comments():
    library = liberty.read(GRID)
    pin = library.child("cell", "erdal_buf_1").child("pin", "Y")
    table = pin.children("timing")[0].children("cell_rise")[0]
    assert table.complex("values") == [
        "14.2, 16.8, 24.1, 42.7", "15.0, 17.5, 24.9, 43.6", "17.3, 19.9, 27.2, 45.8", "22.6, 25.1, 32.5, 51.0"]
    # lines after the continuations keep their numbers
    assert pin.children("timing")[0].children("cell_fall")[0].line == 64


def test_comment_spanning_lines_keeps_line_numbers():
    text = "library (x) {\n  /* one\n  two */\n  time_unit : \"1ps\";\n  bad;\n}\n"
    with pytest.raises(liberty.LibertyError, match=r"^case:5: ';' where '\(' is expected"):
        liberty.parse(text, "case")


def test_garbled_file_names_file_and_line():
    with pytest.raises(liberty.LibertyError, match=r"garbled_typ.lib:8: 'function' where ';' after direction"):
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
