# ---------------------------------------------------------------------------
# test_charcompare.py  accuracy comparison of two characterisation runs
# ---------------------------------------------------------------------------
import copy
import json
import math

import pytest

from ocftl import charcompare
from ocftl.charcompare import CompareError, Entry


def point(delay=0.1, slew=0.05, energy=1.0, **more):
    return {"rise": {"delay": delay, "slew": slew, "energy": energy, **more}}


def results(corner="tt_025C_1v80", **changes):
    """A one-cell result with a 1 by 2 table of a D-Q arc in two phases."""
    phases = {"0": {"delay": 0.1, "slew": 0.05, "energy": 1.0}, "1": {"delay": 0.1, "slew": 0.06, "energy": 1.2}}
    cell = {
        "max_capacitance": {"Y": 0.03}, "loads": {"Y": [0.0005, 0.03]},
        "arcs": [{"related": "A", "output": "Y", "when": "!CLK", "state": {"A": 0},
                  "edges": {"rise": [[point(state={"CLKB": 0}, phases=phases),
                                      point(0.2, state={"CLKB": 0}, phases=copy.deepcopy(phases))]]}}],
        "setup": {"A": {"fall_constraint": {"state": {"A": 1}, "output": "Y", "table": [[0.3, 0.2]]}}},
        "inputs": {"A": {"CLK": [{"rise": {"capacitance": 0.002, "energy": 0.5},
                                  "fall": {"capacitance": 0.002, "energy": None}}]}},
        "leakage": {"A&CLK": 10.0},
    }
    for path, value in changes.items():
        place = cell
        keys = path.split("__")
        for key in keys[:-1]:
            place = place[int(key)] if isinstance(place, list) else place[key]
        place[int(keys[-1]) if isinstance(place, list) else keys[-1]] = value
    return {"corner": {"name": corner}, "cells": {"ocftl_inv_1": cell}}


def entries(reference, new):
    return charcompare.compare(reference, new)["ocftl_inv_1"][0]


def failing(reference, new):
    return [entry.where for entry in entries(reference, new) if not entry.passes]


# ===========================================================================
# Limits
# ===========================================================================
@pytest.mark.parametrize("kind, reference, inside, outside", [
    ("delay", 0.1, 0.10099, 0.10101),
    ("delay", 0.02, 0.0209, 0.0211),
    ("slew", 0.5, 0.5049, 0.5051),
    ("slew", -0.02, -0.0209, -0.0211),
    ("constraint", 0.3, 0.3049, 0.3051),
    ("constraint", -0.3, -0.3049, -0.3051),
    ("energy", 1.0, 1.029, 1.031),
    ("energy", -1.0, -1.029, -1.031),
    ("capacitance", 0.002, 0.002059, 0.002061),
    ("leakage", 10.0, 9.71, 9.69),
])
def test_an_entry_just_past_its_limit_fails(kind, reference, inside, outside):
    assert Entry(kind, "x", reference, inside).passes
    assert not Entry(kind, "x", reference, outside).passes


def test_an_energy_near_zero_passes_within_a_tenth_of_a_femtojoule():
    assert Entry("energy", "x", 0.0, 0.00009).passes
    assert not Entry("energy", "x", 0.0, 0.00011).passes
    assert Entry("energy", "x", 0.001, 0.00109).passes
    assert not Entry("energy", "x", 0.001, 0.00111).passes
    assert not Entry("energy", "x", -0.001, -0.00111).passes


@pytest.mark.parametrize("value", [None, "0.1", float("nan"), math.inf, True])
def test_a_garbled_figure_fails(value):
    with pytest.raises(CompareError):
        Entry("delay", "x", 0.1, value)
    with pytest.raises(CompareError):
        Entry("delay", "x", value, 0.1)


def test_the_worst_entry_in_both_orders():
    small, large = Entry("delay", "a", 0.1, 0.1005), Entry("delay", "b", 0.1, 0.1008)
    assert charcompare.worst([small, large]) is large
    assert charcompare.worst([large, small]) is large
    with pytest.raises(CompareError):
        charcompare.worst([])


# ===========================================================================
# Walking two results
# ===========================================================================
def test_equal_runs_pass_and_cover_every_kind():
    found = entries(results(), results())
    assert all(entry.passes for entry in found)
    assert {entry.kind for entry in found} == set(charcompare.KINDS)
    assert len([entry for entry in found if entry.kind == "delay"]) == 2


def test_a_moved_entry_is_found_in_each_group():
    reference = results()
    assert failing(reference, results(arcs__0__edges__rise__0__1__rise__delay=0.21)) == [
        "ocftl_inv_1 A->Y when !CLK rise delay [1,2]"]
    assert failing(reference, results(setup__A__fall_constraint__table__0__1=0.206)) == [
        "ocftl_inv_1 A fall_constraint [1,2]"]
    assert failing(reference, results(**{"leakage__A&CLK": 11.0})) == ["ocftl_inv_1 leakage when A&CLK"]
    assert failing(reference, results(max_capacitance__Y=0.0315)) == ["ocftl_inv_1 Y max_capacitance"]


def test_a_phase_tie_is_compared_with_the_same_phase():
    reference = results()
    new = results(arcs__0__edges__rise__0__0__rise__state={"CLKB": 1},
                  arcs__0__edges__rise__0__0__rise__slew=0.0602,
                  arcs__0__edges__rise__0__0__rise__energy=1.21)
    found, notes = charcompare.compare(reference, new)["ocftl_inv_1"]
    assert all(entry.passes for entry in found)
    assert len(notes) == 2
    # against the slew of the other phase it would fail
    assert failing(reference, results(arcs__0__edges__rise__0__0__rise__state={"CLKB": 1})) != []


def test_a_phase_tie_without_the_other_phase_fails():
    reference = results()
    for point in reference["cells"]["ocftl_inv_1"]["arcs"][0]["edges"]["rise"][0]:
        del point["rise"]["phases"]
    with pytest.raises(CompareError, match="phases"):
        entries(reference, results(arcs__0__edges__rise__0__0__rise__state={"CLKB": 1}))


def test_tables_of_other_loads_are_read_between_the_reference_loads():
    reference = results(arcs__0__edges__rise__0__1__rise__delay=0.3)
    new = results(loads__Y=[0.0005, 0.0305], max_capacitance__Y=0.0305,
                  arcs__0__edges__rise__0__1__rise__delay=0.3034)
    found, notes = charcompare.compare(reference, new)["ocftl_inv_1"]
    delay = [entry for entry in found if entry.where.endswith("delay [1,2]")][0]
    assert delay.reference == pytest.approx(0.1 + 0.2 * (0.0305 - 0.0005) / (0.03 - 0.0005))
    assert delay.passes
    assert any("max_capacitance 30 fF against 30.5 fF" in note for note in notes)


def test_reading_a_row_at_a_load():
    loads, values = [1.0, 2.0, 4.0], [10.0, 20.0, 30.0]
    assert charcompare.at_load(loads, values, 3.0) == 25.0
    assert charcompare.at_load(loads, values, 5.0) == 35.0
    assert charcompare.at_load(loads, values, 0.5) == 5.0
    assert charcompare.at_load(loads, values, 2.0) == 20.0
    with pytest.raises(CompareError):
        charcompare.at_load([1.0], [10.0], 1.0)


@pytest.mark.parametrize("change", [
    {"arcs__0__state": {"A": 1}},
    {"loads__Y": [0.0005, 0.031, 0.04]},
    {"setup__A__fall_constraint__state": {"A": 0}},
    {"inputs__A__CLK__0__fall__energy": 0.1},
    {"leakage": {}},
    {"arcs": []},
])
def test_runs_that_cannot_be_compared_fail(change):
    with pytest.raises(CompareError):
        entries(results(), results(**change))


def test_runs_of_different_corners_fail():
    with pytest.raises(CompareError, match="corners"):
        charcompare.compare(results(), results(corner="ss_100C_1v60"))


# ===========================================================================
# Files and report
# ===========================================================================
def write_run(folder, result):
    path = folder / result["corner"]["name"] / "results.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(result))


@pytest.fixture
def runs(tmp_path):
    write_run(tmp_path / "reference", results())
    (tmp_path / "run.txt").write_text("Reference and new runs of the test.\n")
    return tmp_path


def arguments(folder):
    return ["--reference", str(folder / "reference"), "--new", str(folder / "new"), "--corner", "tt_025C_1v80",
            "--run", str(folder / "run.txt"), "--out", str(folder / "report.md")]


def test_the_report_of_equal_runs(runs):
    write_run(runs / "new", results())
    assert charcompare.main(arguments(runs)) == 0
    text = (runs / "report.md").read_text()
    assert "Reference and new runs of the test." in text
    assert "Every entry lies within its limit." in text
    assert "| ocftl_inv_1 | tt_025C_1v80 | constraint | 2 |" in text


def test_the_report_of_a_run_past_a_limit(runs):
    write_run(runs / "new", results(arcs__0__edges__rise__0__1__rise__slew=0.0515))
    assert charcompare.main(arguments(runs)) == 1
    text = (runs / "report.md").read_text()
    assert "1 entries lie beyond their limits" in text
    assert "rise slew [1,2]: 50 against 51.5 ps (1.50 of the limit)" in text


def test_a_missing_or_garbled_results_file_fails(runs):
    assert charcompare.main(arguments(runs)) == 1
    (runs / "new" / "tt_025C_1v80").mkdir(parents=True)
    (runs / "new" / "tt_025C_1v80" / "results.json").write_text('{"corner": {"name": "tt_025C_1v80"}, "cel')
    assert charcompare.main(arguments(runs)) == 1
    (runs / "new" / "tt_025C_1v80" / "results.json").write_text('{"corner": {"name": "tt_025C_1v80"}}')
    assert charcompare.main(arguments(runs)) == 1
    broken = copy.deepcopy(results())
    del broken["cells"]["ocftl_inv_1"]["arcs"][0]["edges"]["rise"][0][1]["rise"]["slew"]
    (runs / "new" / "tt_025C_1v80" / "results.json").write_text(json.dumps(broken))
    assert charcompare.main(arguments(runs)) == 1
