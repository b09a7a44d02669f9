# ---------------------------------------------------------------------------
# test_bound.py  one-row nfet bound from the schematics
# ---------------------------------------------------------------------------
import pathlib
import tomllib

import pytest

from ocftl import bound
from ocftl.bound import BoundError, nfet_bound

REPO = pathlib.Path(__file__).resolve().parents[1]
SITE_AREA = 0.46 * 2.72


def schematic(cell):
    path = REPO / "build" / "xschem" / f"{cell}.spice"
    assert path.is_file(), f"{path} missing (make schematics)"
    return path.read_text()


def card(name, model, d, g, s, body="VNB", w=0.65):
    return f"X{name} {d} {g} {s} {body} sky130_fd_pr__{model} L=0.15 W={w}\n"


def subckt(ports, cards):
    return f".subckt made {ports}\n" + "".join(cards) + ".ends\n"


# ===========================================================================
# Cells
# ===========================================================================
def test_fa_1_by_hand():
    # 18 gates, odd nets XC COUT_N N2 XS SUM_N COUT SUM VGND: 4 strips, 3 breaks.
    # Series nodes N1, S1, S2 go uncontacted, so 18 - 4 - 3 = 11 contacted gaps:
    # 2 x 0.395 + 18 x 0.15 + 11 x 0.27 + 3 x 0.21 + 3 x 0.79 = 9.46 um.
    result = nfet_bound(schematic("ocftl_fa_1"), "ocftl_fa_1")
    assert (result.gates, result.odd_nets, result.strips, result.plain) == (18, 8, 4, 3)
    assert result.contacted == 11
    assert result.width_um == pytest.approx(9.46)
    assert result.sites == 21


def test_fa_2_by_hand():
    # The second nfet of each output inverter makes COUT and SUM even: 20 gates,
    # odd nets XC COUT_N N2 XS SUM_N VGND, 3 strips, and 20 - 3 - 3 = 14 gaps:
    # 2 x 0.395 + 20 x 0.15 + 14 x 0.27 + 3 x 0.21 + 2 x 0.79 = 9.78 um.
    result = nfet_bound(schematic("ocftl_fa_2"), "ocftl_fa_2")
    assert (result.gates, result.odd_nets, result.strips, result.plain) == (20, 6, 3, 3)
    assert result.width_um == pytest.approx(9.78)
    assert result.sites == 22


def test_ha_1_by_hand():
    # 11 gates, odd nets XC XS M COUT SUM VGND: 3 strips, 2 breaks.
    # The series node N1 goes uncontacted, so 11 - 3 - 1 = 7 contacted gaps:
    # 2 x 0.395 + 11 x 0.15 + 7 x 0.27 + 1 x 0.21 + 2 x 0.79 = 6.12 um.
    result = nfet_bound(schematic("ocftl_ha_1"), "ocftl_ha_1")
    assert (result.gates, result.odd_nets, result.strips, result.plain) == (11, 6, 3, 1)
    assert result.contacted == 7
    assert result.width_um == pytest.approx(6.12)
    assert result.sites == 14


@pytest.mark.parametrize("cell, width, sites", [
    ("ocftl_inv_1", 1.78, 4),
    ("ocftl_carryb_1", 3.92, 9),
    ("ocftl_sumb_1", 4.18, 10),
])
def test_other_cells(cell, width, sites):
    result = nfet_bound(schematic(cell), cell)
    assert result.width_um == pytest.approx(width)
    assert result.sites == sites


def test_goals_are_bound_plus_a_site():
    limits = tomllib.loads((REPO / "signoff" / "ocftl.limits.toml").read_text())
    goals = {goal["figure"].split(".")[0]: goal["max"] for goal in limits["goal"]}
    for cell in ("ocftl_inv_1", "ocftl_carryb_1", "ocftl_sumb_1", "ocftl_fa_1"):
        result = nfet_bound(schematic(cell), cell)
        assert round(goals[cell] / SITE_AREA) == result.goal_sites, cell


# ===========================================================================
# Graph cases
# ===========================================================================
def test_series_node_seen_by_a_gate_is_contacted():
    cards = [card("1", "nfet_01v8", "Y", "A", "N"), card("2", "nfet_01v8", "N", "B", "VGND")]
    plain = nfet_bound(subckt("A B Y VGND VNB", cards), "made")
    tapped = nfet_bound(subckt("A B Y VGND VNB",
                               cards + [card("3", "pfet_01v8", "VPWR", "N", "VPWR", "VPB")]), "made")
    assert plain.plain == 1 and tapped.plain == 0
    assert tapped.width_um - plain.width_um == pytest.approx(0.06)


def test_port_series_node_is_contacted():
    cards = [card("1", "nfet_01v8", "Y", "A", "N"), card("2", "nfet_01v8", "N", "B", "VGND")]
    assert nfet_bound(subckt("A B N Y VGND VNB", cards), "made").plain == 0


def test_each_group_needs_a_strip():
    one = [card("1", "nfet_01v8", "Y", "A", "VGND")]
    two = one + [card("2", "nfet_01v8", "Z", "A", "W")]
    assert nfet_bound(subckt("A Y Z W VGND VNB", one), "made").strips == 1
    second = nfet_bound(subckt("A Y Z W VGND VNB", two), "made")
    assert second.strips == 2
    assert second.width_um == pytest.approx(0.79 + 0.30 + 0.79)


def test_six_odd_nets_need_three_strips():
    # VGND and Y1 of degree 3, Y2 to Y5 of degree 1
    cards = [card(str(n), "nfet_01v8", f"Y{n}", "A", "VGND") for n in (1, 2, 3)]
    cards.append(card("4", "nfet_01v8", "Y1", "B", "Y4"))
    cards.append(card("5", "nfet_01v8", "Y1", "B", "Y5"))
    result = nfet_bound(subckt("A B Y1 Y2 Y3 Y4 Y5 VGND VNB", cards), "made")
    assert result.odd_nets == 6 and result.strips == 3


# ===========================================================================
# Broken input
# ===========================================================================
@pytest.mark.parametrize("text", [
    "",
    ".subckt other A Y\nX1 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=1\n.ends\n",
    ".subckt made A Y\nX1 Y A VGND sky130_fd_pr__nfet_01v8 W=1\n.ends\n",
    ".subckt made A Y\nX1 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=1\n",
    ".subckt made A Y\nX1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=1\n.ends\n",
    ".subckt made A Y\nX1 Y A VGND VNB sky130_fd_pr__res_generic_po W=1\n"
    "X2 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=1\n.ends\n",
])
def test_bad_netlist_fails(text):
    with pytest.raises(BoundError):
        nfet_bound(text, "made")


def test_main_fails_on_missing_files(tmp_path):
    assert bound.main(["ocftl_inv_1", "--netlists", str(tmp_path), "--lef", str(tmp_path)]) == 1
    (tmp_path / "ocftl_inv_1.spice").write_text(schematic("ocftl_inv_1"))
    assert bound.main(["ocftl_inv_1", "--netlists", str(tmp_path), "--lef", str(tmp_path)]) == 1
    (tmp_path / "ocftl_inv_1.lef").write_text("MACRO ocftl_inv_1\n  SIZE garbled ;\nEND ocftl_inv_1\n")
    assert bound.main(["ocftl_inv_1", "--netlists", str(tmp_path), "--lef", str(tmp_path)]) == 1
    (tmp_path / "ocftl_inv_1.lef").write_text("MACRO ocftl_inv_1\n  SIZE 2.300 BY 2.720 ;\n")
    out = tmp_path / "report.md"
    assert bound.main(["ocftl_inv_1", "--netlists", str(tmp_path), "--lef", str(tmp_path),
                       "--out", str(out)]) == 0
    assert "| ocftl_inv_1 | 3 | 2 | 1 | 0 | 1.78 | 4 | 5 | 5 | 6.2560 |" in out.read_text()


def test_committed_report_is_current(tmp_path):
    cells = ["ocftl_inv_1", "ocftl_carryb_1", "ocftl_sumb_1", "ocftl_fa_1", "ocftl_clkinv_2", "ocftl_fa_2", "ocftl_ha_1"]
    out = tmp_path / "cell_area.md"
    assert bound.main(cells + ["--out", str(out)]) == 0
    assert out.read_text() == (REPO / "reports" / "cell_area.md").read_text(), "run make bound"
