# ---------------------------------------------------------------------------
# test_cells.py  cell table, expressions and corner names
# ---------------------------------------------------------------------------
import pytest

from ocftl import cells
from ocftl.cells import CellError


def test_eeftl_function_is_reset_gated():
    spec = cells.cell("ocftl_inv_1")
    assert spec.function("Y") == "(!CLK&!A)"
    assert spec.value("Y", {"A": 0, "CLK": 1, "CLKB": 0}) == 0
    assert spec.value("Y", {"A": 0, "CLK": 0, "CLKB": 0}) == 1
    assert spec.value("Y", {"A": 1, "CLK": 0, "CLKB": 1}) == 0
    assert spec.inputs == ("A", "CLK", "CLKB")


def test_outputs_behind_an_inverter_reset_high():
    spec = cells.cell("ocftl_fa_1")
    assert spec.function("COUT") == "(CLK|(A&B|CIN&(A|B)))"
    assert spec.value("SUM", {"A": 0, "B": 0, "CIN": 0, "CLK": 1, "CLKB": 0}) == 1
    assert spec.value("SUM", {"A": 1, "B": 1, "CIN": 1, "CLK": 0, "CLKB": 0}) == 1
    assert spec.value("SUM", {"A": 1, "B": 1, "CIN": 0, "CLK": 0, "CLKB": 0}) == 0


def test_sensitising_states_of_a_wider_function():
    spec = cells.cell("ocftl_carryb_1")
    assert spec.sensitising("A", "COUT_N") == [{"B": 0, "C": 1}, {"B": 1, "C": 0}]
    assert spec.sense("A", "COUT_N", {"B": 0, "C": 1}) == -1
    assert spec.sense("A", "COUT_N", {"B": 1, "C": 1}) == 0


def test_sum_senses_follow_the_other_inputs():
    spec = cells.cell("ocftl_fa_1")
    assert spec.sense("A", "SUM", {"B": 0, "CIN": 0}) == 1
    assert spec.sense("A", "SUM", {"B": 1, "CIN": 0}) == -1
    assert spec.sense("A", "COUT", {"B": 1, "CIN": 0}) == 1


def test_stage_nodes_agree_with_the_outputs():
    for name in ("ocftl_inv_1", "ocftl_carryb_1", "ocftl_sumb_1", "ocftl_fa_1", "ocftl_fa_2", "ocftl_ha_1"):
        spec = cells.cell(name)
        for bits in range(2 ** len(spec.data)):
            data = {pin: (bits >> index) & 1 for index, pin in enumerate(spec.data)}
            nodes = spec.nodes(data)
            for out in spec.outputs:
                level = int(cells.evaluate(out.evaluate, data))
                assert nodes[out.stage] == (1 - level if out.reset else level), (name, data)


def test_hold_phase_lets_a_stage_fall_but_not_rise():
    inverter = cells.cell("ocftl_inv_1")
    assert inverter.holds("Y", {"A": 0}, {"A": 1})
    assert not inverter.holds("Y", {"A": 1}, {"A": 0})
    adder = cells.cell("ocftl_fa_1")
    # A rising with B = 1 pulls the carry stage low, which must raise SUM_N
    assert adder.holds("COUT", {"A": 0, "B": 1, "CIN": 0}, {"A": 1, "B": 1, "CIN": 0})
    assert not adder.holds("SUM", {"A": 0, "B": 1, "CIN": 0}, {"A": 1, "B": 1, "CIN": 0})
    assert adder.holds("SUM", {"A": 0, "B": 0, "CIN": 0}, {"A": 1, "B": 0, "CIN": 0})


def test_half_adder_stages():
    spec = cells.cell("ocftl_ha_1")
    assert spec.function("COUT") == "(CLK|(A&B))"
    assert spec.function("SUM") == "(CLK|(A^B))"
    assert spec.nodes({"A": 1, "B": 1}) == {"A": 1, "B": 1, "K_N": 0, "SUM_N": 1}
    assert spec.nodes({"A": 0, "B": 1}) == {"A": 0, "B": 1, "K_N": 1, "SUM_N": 0}
    # B rising with A = 1 pulls K_N low, which must raise SUM_N
    assert spec.holds("COUT", {"A": 1, "B": 0}, {"A": 1, "B": 1})
    assert not spec.holds("SUM", {"A": 1, "B": 0}, {"A": 1, "B": 1})
    assert spec.holds("SUM", {"A": 0, "B": 0}, {"A": 0, "B": 1})
    assert not spec.holds("COUT", {"A": 1, "B": 1}, {"A": 0, "B": 1})


def test_fa_2_has_the_function_of_fa_1():
    single, double = cells.cell("ocftl_fa_1"), cells.cell("ocftl_fa_2")
    assert double.inputs == single.inputs and double.pins == single.pins
    assert double.stages == single.stages
    assert [double.function(pin) for pin in double.pins] == [single.function(pin) for pin in single.pins]


def test_expressions_translate():
    assert cells.to_verilog("(!CLK&!A)") == "~CLK & ~A"
    assert cells.to_verilog("!(A&B|C&(A|B))") == "~(A & B | C & (A | B))"
    assert cells.evaluate("A^B", {"A": 1, "B": 0})
    assert not cells.evaluate("A^B", {"A": 1, "B": 1})
    assert cells.names_in("!(A|CLK)&B") == ["A", "B", "CLK"]


def test_xor_chains_and_precedence():
    # Liberty binds ^ tighter than &, and & tighter than |; Verilog binds & before ^
    assert cells.evaluate("A^B^C", {"A": 1, "B": 1, "C": 1})
    assert not cells.evaluate("A^B^C", {"A": 1, "B": 1, "C": 0})
    assert not cells.evaluate("A^B&C", {"A": 1, "B": 0, "C": 0})
    assert cells.evaluate("A|B&C", {"A": 1, "B": 0, "C": 0})
    assert cells.to_verilog("A^B&C") == "(A ^ B) & C"
    assert cells.to_verilog("!(A^B)") == "~(A ^ B)"


@pytest.mark.parametrize("text", ["A + B", "A&&B;", "A $ B", "A&", "(A|B", "A B", "&A"])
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
