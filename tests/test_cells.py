# ---------------------------------------------------------------------------
# test_cells.py  cell table, expressions and corner names
# ---------------------------------------------------------------------------
import pytest

from ocftl import cells
from ocftl.cells import CellError


def test_eeftl_function_is_reset_gated():
    spec = cells.cell("ocftl_inv_1")
    assert spec.function == "(!CLK&!A)"
    assert spec.value({"A": 0, "CLK": 1, "CLKB": 0}) == 0
    assert spec.value({"A": 0, "CLK": 0, "CLKB": 0}) == 1
    assert spec.value({"A": 1, "CLK": 0, "CLKB": 1}) == 0
    assert spec.inputs == ("A", "CLK", "CLKB")


def test_sensitising_states_of_a_wider_function():
    spec = cells.Cell("carry", "eeftl", ("A", "B", "C"), "Y", "!(A&B | C&(A|B))")
    assert spec.sensitising("A") == [{"B": 0, "C": 1}, {"B": 1, "C": 0}]


def test_high_level_of_inverting_and_plain_inputs():
    assert cells.cell("ocftl_inv_1").high_level("A", {}) == 0
    plain = cells.Cell("buffer", "eeftl", ("A", "B"), "Y", "A&B")
    assert plain.high_level("A", {"B": 1}) == 1


def test_expressions_translate():
    assert cells.to_verilog("(!CLK&!A)") == "(~CLK & ~A)"
    assert cells.evaluate("A^B", {"A": 1, "B": 0})
    assert not cells.evaluate("A^B", {"A": 1, "B": 1})
    assert cells.names_in("!(A|CLK)&B") == ["A", "B", "CLK"]


@pytest.mark.parametrize("text", ["A + B", "A&&B;", "A $ B"])
def test_garbled_expressions_fail(text):
    with pytest.raises(CellError):
        cells.evaluate(text, {"A": 1, "B": 1})


def test_an_expression_needs_every_pin():
    with pytest.raises(CellError):
        cells.evaluate("A&B", {"A": 1})


def test_unknown_names_fail():
    with pytest.raises(CellError):
        cells.cell("nokit_inv_1")
    with pytest.raises(CellError):
        cells.corner("tt_nokit")


def test_loads_end_at_max_capacitance():
    grid = cells.loads(0.0335)
    assert grid[0] == cells.LIGHTEST_PF and grid[-1] == pytest.approx(0.0335)
    assert all(later > earlier for earlier, later in zip(grid, grid[1:]))
    with pytest.raises(CellError):
        cells.loads(cells.LIGHTEST_PF)


def test_area_from_the_lef():
    assert cells.area_um2("ocftl_inv_1") == pytest.approx(6.256)


def test_area_without_a_lef_fails(tmp_path):
    (tmp_path / "lef").mkdir()
    with pytest.raises(CellError):
        cells.area_um2("ocftl_inv_1", root=tmp_path)
    (tmp_path / "lef" / "ocftl_inv_1.lef").write_text("MACRO ocftl_inv_1\nEND ocftl_inv_1\n")
    with pytest.raises(CellError):
        cells.area_um2("ocftl_inv_1", root=tmp_path)


def test_ports_of_a_netlist(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt ocftl_inv_1 A CLK CLKB VGND VNB VPB VPWR Y\n.ends\n")
    assert cells.ports(netlist, "ocftl_inv_1")[-1] == "Y"
    with pytest.raises(CellError):
        cells.ports(netlist, "ocftl_clkinv_2")
    with pytest.raises(CellError):
        cells.ports(tmp_path / "none.spice", "ocftl_inv_1")
