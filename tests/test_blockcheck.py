# ---------------------------------------------------------------------------
# test_blockcheck.py  routed netlist check of the blocks
# ---------------------------------------------------------------------------
import importlib.util
import pathlib
import re

import pytest

from ocftl import blockcheck

ROOT = pathlib.Path(__file__).resolve().parents[1]


def generator():
    spec = importlib.util.spec_from_file_location("gen_netlist", ROOT / "block" / "gen_netlist.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def own_text(block="rca16_ocftl"):
    return generator().build(block, 6).text(block)


def check(final_text, block="rca16_ocftl"):
    faults, _ = blockcheck.compare(blockcheck.parse(own_text(block)), blockcheck.parse(final_text))
    return faults


def reconnect(text, instance, pin, net):
    pattern = re.compile(rf"(\b{instance} \(.*?\.{pin}\()[^)]*(\))")
    changed, count = pattern.subn(rf"\g<1>{net}\g<2>", text)
    assert count == 1
    return changed


def add_cell(text, line):
    return text.replace("endmodule", f"  {line}\nendmodule")


# ===========================================================================
# Own netlists
# ===========================================================================
@pytest.mark.parametrize("block", ["rca16_ocftl", "rca16_hd", "ocftl_rows"])
def test_own_netlist_passes(block):
    assert check(own_text(block), block) == []


def test_own_netlist_holds_every_kept_cell():
    own = blockcheck.parse(own_text())
    kept = [name for name, (master, _) in own.items() if blockcheck.kept(name, master)]
    # 32 adder stages, 6 delay cells, 5 ORs, the NOR, the inverter and ocftl_clkinv_2
    assert len(kept) == 32 + 6 + 5 + 3


def test_rows_hold_every_kept_cell():
    own = blockcheck.parse(own_text("ocftl_rows"))
    kept = {name: master for name, (master, _) in own.items() if blockcheck.kept(name, master)}
    # rca16_ocftl, the chain's four-stage driver (4 delay cells, 3 ORs, the
    # NOR, the inverter and ocftl_clkinv_2), 20 chain stages and the three
    # lone bits
    assert len(kept) == 46 + 10 + 20 + 3
    assert (kept["fa"], kept["fa2"], kept["ha"]) == ("ocftl_fa_1", "ocftl_fa_2", "ocftl_ha_1")


def test_routed_netlist_with_port_buffers_and_a_clock_tree_passes():
    # the flow's usual changes away from the kept cells and their nets
    text = own_text()
    text = add_cell(text, "sky130_fd_sc_hd__clkbuf_8 clkbuf_0_clk (.A(clk), .X(clknet_0_clk));")
    text = reconnect(text, "bit3_carry", "CLK", "clknet_0_clk")
    text = add_cell(text, "sky130_fd_sc_hd__clkdlybuf4s50_1 input1 (.A(a[2]), .X(net1));")
    text = reconnect(text, "a_flop2", "D", "net1")
    text = add_cell(text, "sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();")
    assert check(text) == []


# ===========================================================================
# Planted changes
# ===========================================================================
def test_cloned_clkinv_fails():
    text = add_cell(own_text(), "ocftl_clkinv_2 win_clkinv_clone1 (.A(win_stage6), .Y(clkb_clone1));")
    text = reconnect(text, "bit7_sum", "CLKB", "clkb_clone1")
    faults = check(text)
    assert any(fault.startswith("added: win_clkinv_clone1") for fault in faults)
    assert any(fault.startswith("net clkb of win_clkinv/Y") for fault in faults)


def test_clone_with_any_name_fails():
    # repair_clock_inverters names its clones freely; the master alone gives it away
    text = add_cell(own_text(), "ocftl_clkinv_2 clone12 (.A(win_stage6), .Y(clkb));")
    assert any(fault.startswith("added: clone12") for fault in check(text))


def test_clkbuf_on_a_carry_net_fails():
    text = add_cell(own_text(), "sky130_fd_sc_hd__clkbuf_4 clkbuf_carry5 (.A(carry5), .X(carry5_buffered));")
    text = reconnect(text, "bit5_carry", "C", "carry5_buffered")
    text = reconnect(text, "bit5_sum", "C", "carry5_buffered")
    faults = check(text)
    assert len(faults) == 1 and faults[0].startswith("net carry5 of bit4_carry/COUT_N")


def test_buffer_on_a_sum_net_fails():
    text = add_cell(own_text(), "sky130_fd_sc_hd__dlygate4sd3_1 hold1 (.A(sum9), .X(net_hold1));")
    text = reconnect(text, "sum_flop9", "D", "net_hold1")
    assert any(fault.startswith("net sum9 of bit9_sum/SUM_N") for fault in check(text))


def test_resized_delay_cell_fails():
    text = own_text().replace("sky130_fd_sc_hd__dlymetal6s4s_1 win_delay3 ",
                              "sky130_fd_sc_hd__dlymetal6s2s_1 win_delay3 ")
    assert check(text) == ["changed: win_delay3 is sky130_fd_sc_hd__dlymetal6s2s_1, "
                           "not sky130_fd_sc_hd__dlymetal6s4s_1"]


def test_removed_delay_cell_fails():
    # remove_buffers takes the cell out and joins its two nets
    text = own_text()
    text = re.sub(r"\n  sky130_fd_sc_hd__dlymetal6s4s_1 win_delay2 \([^;]*\);", "", text)
    text = reconnect(text, "win_or2", "A", "win_stage1")
    faults = check(text)
    assert "missing: win_delay2 (sky130_fd_sc_hd__dlymetal6s4s_1)" in faults


@pytest.mark.parametrize("master, instance, pin, net", [
    ("ocftl_fa_2", "fa2", "SUM", "fa2_sum_d"),
    ("ocftl_ha_1", "ha", "COUT", "ha_cout_d"),
])
def test_lone_bits_of_the_rows_are_checked(master, instance, pin, net):
    missing = re.sub(rf"\n  {master} {instance} \([^;]*\);", "", own_text("ocftl_rows"))
    assert f"missing: {instance} ({master})" in check(missing, "ocftl_rows")
    buffered = add_cell(own_text("ocftl_rows"), f"sky130_fd_sc_hd__buf_2 rebuffer1 (.A({net}), .X(net_rebuffer1));")
    buffered = reconnect(buffered, f"{instance}_{pin.lower()}_flop", "D", "net_rebuffer1")
    assert any(fault.startswith(f"net {net} of {instance}/{pin}") for fault in check(buffered, "ocftl_rows"))


def test_missing_adder_cell_of_the_kit_adder_fails():
    text = re.sub(r"\n  sky130_fd_sc_hd__fa_1 bit11_fa \([^;]*\);", "", own_text("rca16_hd"))
    assert "missing: bit11_fa (sky130_fd_sc_hd__fa_1)" in check(text, "rca16_hd")


# ===========================================================================
# Inputs
# ===========================================================================
def test_escaped_names_and_comments():
    text = ("// routed\nmodule top (a, y);\n input a; output y; wire \\n[3] ;\n"
            "/* a cell */ ocftl_inv_1 \\chain1 (.A(\\n[3] ), .CLK(a), .CLKB(), .Y(y));\nendmodule\n")
    assert blockcheck.parse(text) == {"chain1": ("ocftl_inv_1", {"A": "n[3]", "CLK": "a", "CLKB": "", "Y": "y"})}


@pytest.mark.parametrize("text", [
    "",
    "module top (a); input a;",
    "module top (a); input a; ocftl_inv_1 x1 (.A(a), .Y(y); endmodule",
    "module top (a); input a; ocftl_inv_1 x1 (.A(a) .Y(y)); endmodule",
    "module top (a); input a; ocftl_inv_1 x1 (.A(a)); ocftl_inv_1 x1 (.A(a)); endmodule",
])
def test_garbled_netlist_fails(text):
    with pytest.raises(blockcheck.NetlistError):
        blockcheck.parse(text)


def test_main_fails_on_a_missing_or_unreadable_final(tmp_path):
    own = tmp_path / "own.v"
    own.write_text(own_text())
    out = tmp_path / "check.txt"
    assert blockcheck.main(["--own", str(own), "--final", str(tmp_path / "6_final.v"), "--out", str(out)]) == 1
    garbled = tmp_path / "garbled.v"
    garbled.write_text(own_text()[:2000])
    assert blockcheck.main(["--own", str(own), "--final", str(garbled), "--out", str(out)]) == 1
    assert blockcheck.main(["--own", str(own), "--final", str(own), "--out", str(out)]) == 0
    assert "faults 0" in out.read_text()


def test_main_fails_on_a_fault(tmp_path):
    own = tmp_path / "own.v"
    own.write_text(own_text())
    final = tmp_path / "6_final.v"
    final.write_text(own_text().replace("ocftl_sumb_1 bit2_sum ", "ocftl_carryb_1 bit2_sum "))
    assert blockcheck.main(["--own", str(own), "--final", str(final), "--out", str(tmp_path / "c.txt")]) == 1
