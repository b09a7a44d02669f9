# ---------------------------------------------------------------------------
# test_chainwiring.py  the chain20_routed bench from the SPEF of ocftl_rows
# ---------------------------------------------------------------------------
import pathlib
import re

import pytest
from test_blockcheck import generator

from ocftl import chainwiring
from ocftl.chainwiring import WiringError

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "chainwiring"
SPEF = ROOT / "build" / "block" / "ocftl_rows" / "results" / "sky130hd" / "ocftl_rows" / "base" / "6_final.spef"
DRIVER = ROOT / "benches" / "window_driver.sp"
BENCH = ROOT / "benches" / "chain20_routed.sp"


def small(text=None):
    return text if text is not None else (CASES / "small.spef").read_text()


def block_netlist():
    return generator().build("ocftl_rows", 6)


def block_capacitances(value=1e-15):
    """A capacitance for every chain net, CLKB and driver net of the block's own netlist."""
    nets = [name for name in block_netlist().wires
            if re.fullmatch(r"chain\d+", name) or name.startswith("chain_win_") or name == "chain_clkb"]
    return {name: value for name in nets}


# ===========================================================================
# SPEF
# ===========================================================================
def test_totals_in_the_spef_unit():
    found = chainwiring.net_capacitances(small())
    assert found == {"chain0": pytest.approx(1.5e-15), "chain1": pytest.approx(0.25e-15),
                     "net[3]": pytest.approx(2e-15), "other": 0.0}


def test_femtofarad_unit():
    found = chainwiring.net_capacitances(small().replace("*C_UNIT 1 PF", "*C_UNIT 1 FF"))
    assert found["chain0"] == pytest.approx(1.5e-18)


@pytest.mark.parametrize("old, new", [
    ("*C_UNIT 1 PF\n", ""),                              # no unit
    ("*C_UNIT 1 PF", "*C_UNIT 1 XF"),                    # unknown unit
    ("*D_NET *2 0.00025", "*D_NET *2 0.000x25"),         # garbled total
    ("*D_NET *2 0.00025", "*D_NET *2 -0.00025"),         # negative total
])
def test_garbled_spef_fails(old, new):
    assert old in small()
    with pytest.raises(WiringError):
        chainwiring.net_capacitances(small().replace(old, new))


def test_spef_without_nets_fails():
    text = small()
    with pytest.raises(WiringError):
        chainwiring.net_capacitances(text[:text.index("*D_NET")])


# ===========================================================================
# Driver and loads
# ===========================================================================
def test_driver_nodes_are_the_blocks_chain_driver():
    nodes = chainwiring.driver_nodes(DRIVER.read_text())
    block = sorted(name[len("chain_win_"):] for name in block_netlist().wires if name.startswith("chain_win_"))
    assert sorted(nodes) == block


def test_driver_file_without_the_driver_fails():
    text = DRIVER.read_text().replace(".subckt ocftl_window_driver", ".subckt some_other_driver")
    with pytest.raises(WiringError):
        chainwiring.driver_nodes(text)


def test_loads_of_the_blocks_nets():
    nodes = chainwiring.driver_nodes(DRIVER.read_text())
    chosen = chainwiring.loads(block_capacitances(), nodes)
    assert [node for node, _, _ in chosen[:22]] == [f"N{stage}" for stage in range(21)] + ["CLKB"]
    assert [node for node, _, _ in chosen[22:]] == [f"xdriver.{node}" for node in nodes]


@pytest.mark.parametrize("change", ["drop chain7", "drop chain_clkb", "extra driver net", "drop driver net"])
def test_loads_refuse_a_net_missing_or_extra(change):
    capacitances = block_capacitances()
    nodes = chainwiring.driver_nodes(DRIVER.read_text())
    if change == "drop chain7":
        del capacitances["chain7"]
    elif change == "drop chain_clkb":
        del capacitances["chain_clkb"]
    elif change == "extra driver net":
        capacitances["chain_win_delayed9"] = 1e-15
    else:
        del capacitances["chain_win_" + nodes[0]]
    with pytest.raises(WiringError):
        chainwiring.loads(capacitances, nodes)


def test_deck_holds_every_load():
    nodes = chainwiring.driver_nodes(DRIVER.read_text())
    text = chainwiring.deck(chainwiring.loads(block_capacitances(2.5e-15), nodes), "a test")
    assert len(re.findall(r"^CW\d+ .* 2\.5000f ", text, re.MULTILINE)) == 22 + len(nodes)
    assert len(re.findall(r"^X\d+ .* ocftl_inv_1$", text, re.MULTILINE)) == 20


def test_command_fails_on_a_missing_spef(tmp_path):
    assert chainwiring.main(["--spef", str(tmp_path / "none.spef"), "--out", str(tmp_path / "deck.sp")]) == 1
    assert not (tmp_path / "deck.sp").exists()


# ===========================================================================
# The routed block
# ===========================================================================
def test_committed_bench_is_the_routed_blocks(tmp_path):
    """benches/chain20_routed.sp is what the generator writes from the SPEF
    of make blocks; a missing SPEF fails."""
    assert SPEF.is_file(), f"no SPEF of ocftl_rows at {SPEF}; run make blocks"
    out = tmp_path / "chain20_routed.sp"
    assert chainwiring.main(["--spef", str(SPEF), "--out", str(out)]) == 0
    assert out.read_text() == BENCH.read_text(), "benches/chain20_routed.sp is stale: run make chain-bench"


def cap_sections(text):
    """{net: sum of the *CAP entries of its *D_NET}, a second reading of the SPEF."""
    names = dict(re.findall(r"^(\*\d+) (\S+)$", text, re.MULTILINE))
    sums = {}
    for block in re.findall(r"^\*D_NET (\S+) \S+\n(.*?)^\*END", text, re.MULTILINE | re.DOTALL):
        net, body = names.get(block[0], block[0]), block[1]
        section = body.split("*CAP\n", 1)[1].split("*RES", 1)[0] if "*CAP\n" in body else ""
        sums[net] = sum(float(line.split()[-1]) for line in section.splitlines() if line.strip())
    return sums


def test_totals_are_the_sum_of_each_nets_caps():
    """Each load of the bench, the net's *D_NET total, against the sum of
    its ground and coupling entries, within 0.1%."""
    text = SPEF.read_text()
    totals, sums = chainwiring.net_capacitances(text), cap_sections(text)
    nodes = chainwiring.driver_nodes(DRIVER.read_text())
    for _, net, value in chainwiring.loads(totals, nodes):
        assert value == pytest.approx(sums[net] * 1e-12, rel=1e-3), net
        assert value > 0.1e-15, net
