# ---------------------------------------------------------------------------
# test_liberty_file.py  Liberty writer and Verilog writer on made-up results
# ---------------------------------------------------------------------------
import copy
import subprocess

import pytest

from ocftl import cells, char, liberty_file, tables, verilog
from ocftl.liberty_file import LibertyError

SLEWS = list(cells.SLEWS_NS)


def point(delay, energy=0.001):
    return {"delay": delay, "slew": 2 * delay, "energy": energy}


def grid(edges, base, loads):
    return [[{edge: point(base * (1 + row) + 10 * load) for edge in edges} for load in loads]
            for row, _ in enumerate(SLEWS)]


def pin_points(quiet=True):
    return [{"rise": {"capacitance": 0.001, "energy": 0.0001 if quiet else None},
             "fall": {"capacitance": 0.0012, "energy": -0.0001 if quiet else None}} for _ in SLEWS]


def eeftl_entry(spec, scale, area):
    """A stage cell's results with simple numbers, every arc that char plans."""
    loads = {out.pin: list(cells.loads(0.3 if out.reset else 0.03)) for out in spec.outputs}
    arcs = []
    for out in spec.outputs:
        grid_loads = loads[out.pin]
        arcs.append({"related": "CLK", "output": out.pin, "when": None, "state": {},
                     "sense": "positive_unate" if out.reset else "negative_unate",
                     "edges": {edge: grid((edge,), 0.1 * scale, grid_loads) for edge in ("rise", "fall")}})
        for pin in spec.data:
            for sense, when, edge, before, _ in char.data_arc_plans(spec, out.pin, pin):
                base = (0.08 if "CLKB" in when else 0.05) * scale
                arcs.append({"related": pin, "output": out.pin, "when": when, "state": {}, "sense": sense,
                             "edges": {edge: grid((edge,), base, grid_loads)}})
    setup = {}
    for pin, before in char.setup_plans(spec):
        constraint = "rise_constraint" if before == 0 else "fall_constraint"
        setup.setdefault(pin, {})[constraint] = {
            "state": {}, "output": spec.pins[0],
            "table": [[0.5 * scale, 0.45 * scale, 0.4 * scale], [0.45, 0.4, 0.3], [-0.1, -0.12, -0.3]]}
    inputs = {pin: {f"{pin}&CLK&!CLKB": pin_points()} for pin in spec.data}
    inputs["CLK"] = {"A": pin_points()}
    inputs["CLKB"] = {"!A&!CLK": pin_points(), "A&!CLK": [{"rise": {"capacitance": 0.0022, "energy": 0.004},
                                                         "fall": {"capacitance": 0.0016, "energy": 0.0}}
                                                        for _ in SLEWS]}
    return {
        "area": area, "slews": SLEWS, "loads": loads,
        "max_capacitance": {pin: found[-1] for pin, found in loads.items()},
        "limits": {out.pin: ({"load_by_slew_pf": 0.31} if out.reset else
                             {"window_ns": 0.971, "window_measured": True, "load_by_window_pf": 0.031,
                              "load_by_slew_pf": 0.05}) for out in spec.outputs},
        "arcs": arcs, "setup": setup, "inputs": inputs,
        "leakage": {"A&CLK&!CLKB": 0.12, "!A&CLK&!CLKB": 0.12, "A&!CLK&CLKB": 0.21, "!A&!CLK&CLKB": 0.009},
        "contention_nw": {"A&!CLK&!CLKB": 72000.0},
    }


def made_up(scale=1.0, corner="tt_025C_1v80"):
    """Results of one corner in the characteriser's form, with simple numbers."""
    inverter_loads = list(cells.loads(0.3))
    spec = cells.CORNERS[corner]
    inverter = {
        "area": 5.0048, "max_capacitance": {"Y": 0.3}, "slews": SLEWS, "loads": {"Y": inverter_loads},
        "limits": {"Y": {"load_by_slew_pf": 0.31}},
        "arcs": [{"related": "A", "output": "Y", "when": None, "state": {}, "sense": "negative_unate",
                  "edges": {edge: grid(("rise", "fall"), 0.02 * scale, inverter_loads) for edge in ("rise", "fall")}}],
        "setup": {},
        "inputs": {"A": {"!A": pin_points(quiet=False)}},
        "leakage": {"A": 0.6, "!A": 0.01},
    }
    found = {name: eeftl_entry(cells.cell(name), scale, area) for name, area in
             (("ocftl_inv_1", 6.256), ("ocftl_carryb_1", 12.512), ("ocftl_sumb_1", 13.7632), ("ocftl_fa_1", 27.5264),
              ("ocftl_fa_2", 30.0288), ("ocftl_ha_1", 20.0192))}
    found["ocftl_clkinv_2"] = inverter
    return {"corner": {"name": corner, "process": spec.process, "vdd": spec.vdd, "temp": spec.temp,
                       "window_ns": spec.window_ns},
            "cells": found, "trials": 1, "seconds": {name: 1.0 for name in found}}


def written(tmp_path, result, name="tt.lib"):
    path = tmp_path / name
    path.write_text(liberty_file.write(result))
    return path


# ===========================================================================
# Liberty
# ===========================================================================
def test_written_liberty_reads_back(tmp_path):
    library = tables.read(written(tmp_path, made_up()))
    stage = tables.find_cell(library, "ocftl_inv_1")
    assert float(stage["area"]) == pytest.approx(6.256)
    output = tables.pins(stage)["Y"]
    assert tables.text(output["function"]) == "(!CLK&!A)"
    assert float(output["max_capacitance"]) == pytest.approx(0.03)
    rise = tables.table(stage, ("Y", "CLK", "", "cell_rise"))
    assert rise.values.shape == (7, 7)
    assert rise.values[0][0] == pytest.approx(0.1 + 10 * 0.0005)
    assert rise.values[6][0] == pytest.approx(0.7 + 10 * 0.0005)


def test_arcs_carry_their_conditions(tmp_path):
    stage = tables.find_cell(tables.read(written(tmp_path, made_up())), "ocftl_inv_1")
    found = set(tables.tables(stage))
    assert ("Y", "A", "!CLK", "cell_fall") in found
    assert ("Y", "A", "!CLK&!CLKB", "cell_rise") in found
    assert ("Y", "A", "!CLK", "cell_rise") not in found
    assert ("A", "CLKB", "!CLK", "fall_constraint") in found


def test_setup_rows_are_the_clkb_slews(tmp_path):
    stage = tables.find_cell(tables.read(written(tmp_path, made_up())), "ocftl_inv_1")
    setup = tables.table(stage, ("A", "CLKB", "!CLK", "fall_constraint"))
    assert setup.values[0][0] == pytest.approx(0.5)
    assert setup.values[2][0] == pytest.approx(-0.1)


def test_capacitance_is_the_larger_edge_in_both_orders(tmp_path):
    result = made_up()
    clkb = result["cells"]["ocftl_inv_1"]["inputs"]["CLKB"]
    for order in (("!A&!CLK", "A&!CLK"), ("A&!CLK", "!A&!CLK")):
        result["cells"]["ocftl_inv_1"]["inputs"]["CLKB"] = {key: clkb[key] for key in order}
        stage = tables.find_cell(tables.read(written(tmp_path, result)), "ocftl_inv_1")
        pin = tables.pins(stage)["CLKB"]
        assert float(pin["capacitance"]) == pytest.approx(0.0022)
        assert float(pin["fall_capacitance"]) == pytest.approx(0.0016)


def test_cell_leakage_is_the_mean_of_the_states(tmp_path):
    stage = tables.find_cell(tables.read(written(tmp_path, made_up())), "ocftl_inv_1")
    assert float(stage["cell_leakage_power"]) == pytest.approx((0.12 + 0.12 + 0.21 + 0.009) / 4)


def test_a_corner_without_a_window_says_so(tmp_path):
    result = made_up(corner="ff_n40C_1v95")
    for entry in result["cells"].values():
        for found in entry["limits"].values():
            if "window_measured" in found:
                found["window_measured"] = False
    assert "No window bench runs at this corner" in liberty_file.write(result)


@pytest.mark.parametrize("damage", ["no_cell", "no_table", "no_leakage", "no_pin", "no_corner"])
def test_incomplete_results_fail(damage):
    result = made_up()
    stage = result["cells"]["ocftl_inv_1"]
    if damage == "no_cell":
        del result["cells"]["ocftl_clkinv_2"]
    elif damage == "no_table":
        for line in stage["arcs"][0]["edges"]["fall"]:
            for entry in line:
                del entry["fall"]
    elif damage == "no_leakage":
        stage["leakage"] = {}
    elif damage == "no_pin":
        del stage["inputs"]["CLKB"]
    else:
        del result["corner"]
    with pytest.raises((LibertyError, KeyError)):
        liberty_file.write(result)


def test_opensta_reads_a_written_liberty(tmp_path):
    path = written(tmp_path, made_up())
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nexit\n")
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    assert run.returncode == 0
    assert "warning" not in (run.stdout + run.stderr).lower()


# ===========================================================================
# Verilog
# ===========================================================================
def models(tmp_path, typical, slow):
    libraries = [tables.read(written(tmp_path, typical, "tt.lib")), tables.read(written(tmp_path, slow, "ss.lib"))]
    return {name: verilog.model(spec, [tables.find_cell(library, name) for library in libraries])
            for name, spec in cells.CELLS.items()}


def test_models_state_reset_and_evaluate(tmp_path):
    text = models(tmp_path, made_up(), made_up(1.2, "ss_100C_1v60"))["ocftl_inv_1"]
    assert "assign Y = CLK ? 1'b0 : ~A;" in text
    both = models(tmp_path, made_up(), made_up(1.2, "ss_100C_1v60"))["ocftl_fa_1"]
    assert "assign COUT = CLK ? 1'b1 : A & B | CIN & (A | B);" in both
    assert "assign SUM = CLK ? 1'b1 : A ^ B ^ CIN;" in both
    half = models(tmp_path, made_up(), made_up(1.2, "ss_100C_1v60"))["ocftl_ha_1"]
    assert "module ocftl_ha_1 (A, B, CLK, CLKB, COUT, SUM);" in half
    assert "assign COUT = CLK ? 1'b1 : A & B;" in half
    assert "assign SUM = CLK ? 1'b1 : A ^ B;" in half
    assert "(CLK => Y) = (" in text and "(A => Y) = (" in text
    assert "$setup(negedge A, posedge CLKB, 0.4000);" in text


def test_specify_delays_are_table_entries(tmp_path):
    result = made_up()
    text = models(tmp_path, result, made_up(1.2, "ss_100C_1v60"))["ocftl_inv_1"]
    row, column = verilog.ENTRY
    load = result["cells"]["ocftl_inv_1"]["loads"]["Y"][column]
    rise = 0.1 * (1 + row) + 10 * load
    fall_dq = 0.05 * (1 + row) + 10 * load
    rise_a = 0.08 * (1 + row) + 10 * load
    assert f"(CLK => Y) = ({rise:.4f}, {rise:.4f});" in text
    assert f"(A => Y) = ({rise_a:.4f}, {fall_dq:.4f});" in text


def test_a_delay_just_outside_another_corners_range_fails(tmp_path):
    # the slow tables start at 0.1 * scale + 10 * 0.0005, the typical C-Q entry of a stage is below
    row, column = verilog.ENTRY
    entry = 0.1 * (1 + row) + 10 * cells.loads(0.03)[column]
    boundary = (entry - 10 * cells.LIGHTEST_PF) / 0.1
    models(tmp_path, made_up(), made_up(boundary - 0.01, "ss_100C_1v60"))
    with pytest.raises(verilog.VerilogError, match="outside"):
        models(tmp_path, made_up(), made_up(boundary + 0.01, "ss_100C_1v60"))


def test_a_wrong_function_fails(tmp_path):
    text = liberty_file.write(made_up()).replace('function : "(!CLK&!A)"', 'function : "(!A)"')
    path = tmp_path / "tt.lib"
    path.write_text(text)
    cell = tables.find_cell(tables.read(path), "ocftl_inv_1")
    with pytest.raises(verilog.VerilogError):
        verilog.model(cells.cell("ocftl_inv_1"), [cell])


def test_a_garbled_liberty_fails(tmp_path):
    path = tmp_path / "tt.lib"
    text = liberty_file.write(made_up())
    path.write_text(text[: len(text) // 3])
    with pytest.raises(tables.TableError):
        tables.read(path)
    with pytest.raises(tables.TableError):
        tables.read(tmp_path / "none.lib")


# ===========================================================================
# Adder cells
# ===========================================================================
def test_window_setups_follow_the_hold_phase(tmp_path):
    library = tables.read(written(tmp_path, made_up()))
    kinds = {name: {key[3] for key in tables.tables(tables.find_cell(library, name)) if key[1] == "CLKB"}
             for name in ("ocftl_carryb_1", "ocftl_sumb_1", "ocftl_fa_1", "ocftl_fa_2", "ocftl_ha_1")}
    # a stage output can fall in hold, so only a falling input needs the window
    assert kinds["ocftl_carryb_1"] == {"fall_constraint"}
    assert kinds["ocftl_sumb_1"] == {"fall_constraint"}
    # a rising input of ocftl_fa_1 can need SUM_N to rise through the carry stage
    assert kinds["ocftl_fa_1"] == {"rise_constraint", "fall_constraint"}
    assert kinds["ocftl_fa_2"] == {"rise_constraint", "fall_constraint"}
    # and one of ocftl_ha_1 can pull K_N low and need SUM_N to rise
    assert kinds["ocftl_ha_1"] == {"rise_constraint", "fall_constraint"}
    sumb = tables.find_cell(library, "ocftl_sumb_1")
    assert ("K_N", "CLKB", "!CLK", "fall_constraint") in tables.tables(sumb)


def test_sum_arcs_are_split_by_the_other_inputs(tmp_path):
    adder = tables.find_cell(tables.read(written(tmp_path, made_up())), "ocftl_fa_1")
    whens = {key[2] for key in tables.tables(adder) if key[:2] == ("SUM", "A") and key[3] == "cell_rise"}
    assert whens == {"!CLK&(!B&!CIN|B&CIN)", "!CLK&!CLKB&(!B&CIN|B&!CIN)"}
    function = tables.text(tables.pins(adder)["SUM"]["function"])
    assert function == "(CLK|(A^B^CIN))"
    half = tables.find_cell(tables.read(written(tmp_path, made_up())), "ocftl_ha_1")
    whens = {key[2] for key in tables.tables(half) if key[:2] == ("SUM", "A") and key[3] == "cell_rise"}
    assert whens == {"!CLK&!B", "!CLK&!CLKB&B"}
    assert tables.text(tables.pins(half)["COUT"]["function"]) == "(CLK|(A&B))"


@pytest.mark.parametrize("slower", ["!CLK&(!B&!CIN|B&CIN)", "!CLK&!CLKB&(!B&CIN|B&!CIN)"])
def test_specify_takes_the_slower_group_in_both_orders(tmp_path, slower):
    result = made_up()
    for arc in result["cells"]["ocftl_fa_1"]["arcs"]:
        if arc["related"] == "A" and arc["output"] == "SUM" and arc["when"] == slower and "rise" in arc["edges"]:
            arc["edges"]["rise"] = grid(("rise",), 0.3, result["cells"]["ocftl_fa_1"]["loads"]["SUM"])
    text = models(tmp_path, result, made_up(1.2, "ss_100C_1v60"))["ocftl_fa_1"]
    row, column = verilog.ENTRY
    load = result["cells"]["ocftl_fa_1"]["loads"]["SUM"][column]
    assert f"(A => SUM) = ({0.3 * (1 + row) + 10 * load:.4f}," in text
    assert "$setup(posedge A, posedge CLKB, 0.4000);" in text
    assert "$setup(negedge A, posedge CLKB, 0.4000);" in text


def test_an_arc_to_an_unknown_output_is_missed(tmp_path):
    result = made_up()
    for arc in result["cells"]["ocftl_fa_1"]["arcs"]:
        if arc["output"] == "SUM":
            arc["output"] = "SUMX"
    with pytest.raises(LibertyError, match="no arcs to SUM"):
        liberty_file.write(result)
