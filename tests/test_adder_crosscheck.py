# ---------------------------------------------------------------------------
# test_adder_crosscheck.py  rising-input window setup by a second simulation
# ---------------------------------------------------------------------------
import json
import pathlib
import re
import subprocess

import jinja2
import pytest

from ocftl import cells, char, tables

ROOT = pathlib.Path(__file__).resolve().parents[1]
CORNER = cells.corner("tt_025C_1v80")
PIN = "A"


def ramp(slew_ns):
    return slew_ns / 0.6


@pytest.fixture(scope="module")
def case():
    """The A rise_constraint of ocftl_fa_1 at tt, its state and its load."""
    adder = tables.find_cell(tables.read(ROOT / "lib" / f"ocftl__{CORNER.name}.lib"), "ocftl_fa_1")
    setup = tables.table(adder, (PIN, "CLKB", "!CLK", "rise_constraint"))
    results = json.loads((ROOT / "build" / "char" / CORNER.name / "results.json").read_text())
    entry = results["cells"]["ocftl_fa_1"]
    chosen = entry["setup"][PIN]["rise_constraint"]
    output = chosen["output"]
    return {"slew": setup.index_1[1], "setup": setup.values[1][1], "state": chosen["state"], "output": output,
            "load": float(tables.pins(adder)[output]["max_capacitance"])}


@pytest.fixture(scope="module")
def measured(case, tmp_path_factory):
    folder = tmp_path_factory.mktemp("adder_setup")
    vdd = CORNER.vdd
    edge = ramp(case["slew"])
    clkb_half = 4 + edge / 2

    def start_end(lead):
        start = clkb_half - lead - edge / 2
        return start, start + edge

    pass_start, pass_end = start_end(case["setup"] + 0.010)
    fail_start, fail_end = start_end(0.7 * case["setup"])
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(ROOT / "tests" / "cases"),
                                     undefined=jinja2.StrictUndefined)
    deck = environment.get_template("adder_setup.sp.j2").render(
        models=char.models_file(), process=CORNER.process, temp=CORNER.temp, vdd=vdd,
        netlists=ROOT / "build" / "extracted", pin=PIN, side=case["state"], output=case["output"].lower(),
        load=case["load"], clkb_ramp=edge, pass_lead=case["setup"] + 0.010, fail_lead=0.7 * case["setup"],
        pass_start=pass_start, pass_end=pass_end, fail_start=fail_start, fail_end=fail_end)
    (folder / "adder_setup.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    run = subprocess.run(["ngspice", "-b", "adder_setup.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output[-2000:]
    found = {name.lower(): float(value) for name, value in re.findall(r"^(\w+)\s+=\s+([-+0-9.eE]+)", output, re.M)}
    assert {"out_pass", "out_fail"} <= set(found), output[-2000:]
    return found


def test_the_state_needs_the_window(case):
    spec = cells.cell("ocftl_fa_1")
    side = {pin: level for pin, level in case["state"].items() if pin in spec.data and pin != PIN}
    assert not spec.holds(case["output"], side | {PIN: 0}, side | {PIN: 1})


def test_rise_setup_passes_at_it_and_fails_30_percent_short(case, measured):
    spec = cells.cell("ocftl_fa_1")
    side = {pin: level for pin, level in case["state"].items() if pin in spec.data and pin != PIN}
    target = int(cells.evaluate(spec.output(case["output"]).evaluate, side | {PIN: 1}))
    vdd = CORNER.vdd
    assert abs(measured["out_pass"] - target * vdd) < 0.1 * vdd
    assert abs(measured["out_fail"] - target * vdd) > 0.1 * vdd
