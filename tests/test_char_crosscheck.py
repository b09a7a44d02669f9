# ---------------------------------------------------------------------------
# test_char_crosscheck.py  characteriser figures against a second simulation
# ---------------------------------------------------------------------------
import math
import pathlib
import re

import jinja2
import pytest
from spice_deck import run_batch

from ocftl import cells, char, tables

ROOT = pathlib.Path(__file__).resolve().parents[1]
CORNER = cells.corner("tt_025C_1v80")
LIBERTY = ROOT / "lib" / f"ocftl__{CORNER.name}.lib"
LEVELS = 5


def ramp(slew_ns):
    return slew_ns / 0.6


@pytest.fixture(scope="module")
def liberty():
    library = tables.read(LIBERTY)
    return {name: tables.find_cell(library, name) for name in ("ocftl_inv_1", "ocftl_clkinv_2")}


@pytest.fixture(scope="module")
def grid(liberty):
    stage = tables.table(liberty["ocftl_inv_1"], ("Y", "CLK", "", "cell_rise"))
    inverter = tables.table(liberty["ocftl_clkinv_2"], ("Y", "A", "", "cell_rise"))
    setup = tables.table(liberty["ocftl_inv_1"], ("A", "CLKB", "!CLK", "fall_constraint"))
    return {"slew": stage.index_1[2], "stage_load": stage.index_2[3], "input_load": stage.index_2[1],
            "inverter_load": inverter.index_2[3], "max_capacitance": stage.index_2[-1],
            "setup_slew": setup.index_1[1], "setup": setup.values[1][1]}


@pytest.fixture(scope="module")
def measured(grid, tmp_path_factory):
    """One batch ngspice run of tests/cases/crosscheck.sp.j2 at tt; its measures by name."""
    folder = tmp_path_factory.mktemp("crosscheck")
    vdd = CORNER.vdd
    clkb_ramp, data_ramp = ramp(grid["setup_slew"]), ramp(grid["setup_slew"])
    clkb_half = 4 + clkb_ramp / 2

    def data_edge(lead):
        start = clkb_half - lead - data_ramp / 2
        return start, start + data_ramp

    pass_start, pass_end = data_edge(grid["setup"] + 0.010)
    fail_start, fail_end = data_edge(0.7 * grid["setup"])
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(ROOT / "tests" / "cases"),
                                     undefined=jinja2.StrictUndefined)
    deck = environment.get_template("crosscheck.sp.j2").render(
        models=char.models_file(), process=CORNER.process, temp=CORNER.temp, vdd=vdd, half=vdd / 2,
        netlists=ROOT / "build" / "extracted",
        dq_slew=grid["slew"], dq_ramp=ramp(grid["slew"]), dq_load=grid["stage_load"],
        pass_lead=grid["setup"] + 0.010, fail_lead=0.7 * grid["setup"],
        pass_start=pass_start, pass_end=pass_end, fail_start=fail_start, fail_end=fail_end,
        clkb_ramp=clkb_ramp, setup_load=grid["max_capacitance"],
        energy_ramp=ramp(grid["slew"]), inverter_load=grid["inverter_load"], stage_load=grid["stage_load"],
        input_load=grid["input_load"], max_capacitance=grid["max_capacitance"],
        levels=[vdd * step / (LEVELS - 1) for step in range(LEVELS)])
    return run_batch(folder, "crosscheck.sp", deck)


def figure(measured, name):
    assert name in measured, f"ngspice printed no {name}"
    return measured[name]


def energy_fj(measured, stem, load_pf, switching=True):
    """Supply energy of an edge less the settled current, and half the load's CV2."""
    vdd = CORNER.vdd
    joules = -vdd * (figure(measured, f"q_{stem}") - figure(measured, f"i_{stem}") * 6e-9)
    if switching:
        joules -= 0.5 * load_pf * 1e-12 * vdd ** 2
    return joules * 1e15


# ===========================================================================
# Figures that signoff does not simulate under the configured legal and precharge
# ===========================================================================
def test_dq_delay_is_the_slower_state(liberty, grid, measured):
    table = tables.table(liberty["ocftl_inv_1"], ("Y", "A", "!CLK", "cell_fall"))
    second = max(figure(measured, "dq_window"), figure(measured, "dq_hold")) * 1e9
    assert table.values[2][3] == pytest.approx(second, rel=0.03)


def test_window_setup_passes_at_it_and_fails_30_percent_short(grid, measured):
    assert figure(measured, "y_pass") > 0.9 * CORNER.vdd
    assert figure(measured, "y_fail") < 0.9 * CORNER.vdd


@pytest.mark.parametrize("pin, when, stem, edges", [
    ("CLK", "A", "7", ("rise", "fall")),
    ("CLKB", "A&!CLK", "8", ("rise",)),
])
def test_input_energies(liberty, grid, measured, pin, when, stem, edges):
    cell = liberty["ocftl_inv_1"]
    for edge in edges:
        table = tables.table(cell, (pin, "", when, f"{edge}_power"))
        stated = table.values[2][0] * 1e3
        second = energy_fj(measured, f"{edge}{stem}", 0, switching=False)
        assert stated == pytest.approx(second, abs=0.05 + 0.15 * abs(second)), f"{pin} {edge}"


def test_clkb_fall_with_clk_low_is_stated_as_an_edge_that_cannot_happen(liberty):
    cell = liberty["ocftl_inv_1"]
    for when in ("A&!CLK", "!A&!CLK"):
        assert not tables.table(cell, ("CLKB", "", when, "fall_power")).values.any()


# ===========================================================================
# Figures that signoff also compares, by a second method here
# ===========================================================================
@pytest.mark.parametrize("cell, related, stem, load", [
    ("ocftl_clkinv_2", "A", "5", "inverter_load"),
    ("ocftl_inv_1", "CLK", "6", "stage_load"),
])
def test_output_energies(liberty, grid, measured, cell, related, stem, load):
    for edge in ("rise", "fall"):
        table = tables.table(liberty[cell], ("Y", related, "", f"{edge}_power"))
        stated = table.values[2][3] * 1e3
        second = energy_fj(measured, f"{edge}{stem}", grid[load])
        assert stated == pytest.approx(second, rel=0.05, abs=0.1), f"{cell} {edge}"


def test_leakage_from_a_long_transient(liberty, measured):
    vdd = CORNER.vdd
    stage = -vdd * (figure(measured, "i_leak9") + figure(measured, "i_a9") + figure(measured, "i_clk9")) * 1e9
    inverter = -vdd * (figure(measured, "i_leak10") + figure(measured, "i_a10")) * 1e9
    assert tables.leakage(liberty["ocftl_inv_1"])["A&CLK&!CLKB"] == pytest.approx(stage, rel=0.05)
    assert tables.leakage(liberty["ocftl_clkinv_2"])["A"] == pytest.approx(inverter, rel=0.05)


def test_capacitance_from_the_small_signal_admittance(liberty, measured):
    """The stage's input in reset is the mean of the small-signal capacitance
    over the swing (trapezoids on five levels). The inverter's is taken at A
    low only, because near the switching point its gain swells the figure."""
    stage = tables.pins(liberty["ocftl_inv_1"])["A"]
    inverter = tables.pins(liberty["ocftl_clkinv_2"])["A"]
    values = [abs(figure(measured, f"c_stage_{index}")) for index in range(1, LEVELS + 1)]
    mean = (sum(values) - (values[0] + values[-1]) / 2) / (LEVELS - 1)
    assert float(stage["capacitance"]) == pytest.approx(mean * 1e12, rel=0.15)
    assert float(inverter["capacitance"]) == pytest.approx(abs(figure(measured, "c_inverter")) * 1e12, rel=0.2)


# ===========================================================================
# Window margin at max_capacitance
# ===========================================================================
def test_window_margin_from_the_liberty_and_a_second_run(liberty, grid, measured):
    table = tables.table(liberty["ocftl_inv_1"], ("Y", "CLK", "", "cell_rise"))
    window = CORNER.window_ns
    stated = table.at(cells.WINDOW_CLK_SLEW_NS, grid["max_capacitance"])
    second = figure(measured, "cq") * 1e9
    margin_stated = (window - stated) / stated * 100
    margin_second = (window - second) / second * 100
    assert margin_stated >= 25
    assert margin_stated == pytest.approx(margin_second, abs=2)


@pytest.mark.parametrize("parameter, cell, pin", [
    ("cmax", "ocftl_inv_1", "Y"),
    ("cmax_carryb", "ocftl_carryb_1", "COUT_N"),
    ("cmax_sumb", "ocftl_sumb_1", "SUM_N"),
    ("cmax_fa_cout", "ocftl_fa_1", "COUT"),
    ("cmax_fa_sum", "ocftl_fa_1", "SUM"),
    ("cmax_fa2_cout", "ocftl_fa_2", "COUT"),
    ("cmax_fa2_sum", "ocftl_fa_2", "SUM"),
    ("cmax_ha_cout", "ocftl_ha_1", "COUT"),
    ("cmax_ha_sum", "ocftl_ha_1", "SUM"),
])
def test_window_bench_loads_max_capacitance(parameter, cell, pin):
    deck = (ROOT / "benches" / "window.sp").read_text()
    match = re.search(rf"\.param {parameter}\s*= \{{vdd > 1\.7 \? ([\d.]+)e-15 : ([\d.]+)e-15\}}", deck)
    assert match, f"benches/window.sp has no {parameter} parameter of the expected form"
    for corner, value in zip(("tt_025C_1v80", "ss_100C_1v60"), match.groups()):
        library = tables.read(ROOT / "lib" / f"ocftl__{corner}.lib")
        output = tables.pins(tables.find_cell(library, cell))[pin]
        assert float(output["max_capacitance"]) * 1e3 == pytest.approx(float(value)), corner
    assert math.isclose(cells.CORNERS["tt_025C_1v80"].vdd, 1.8) and cells.CORNERS["ss_100C_1v60"].vdd < 1.7
