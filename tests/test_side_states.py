# ---------------------------------------------------------------------------
# test_side_states.py  worst side state, largest slew and max_transition of
#                      the Liberty against a second simulation at ss
# ---------------------------------------------------------------------------
# signoff does not simulate the D-Q arcs (a rising data input pulling a stage
# low, when "!CLK"), so these entries are checked here, at ss, from a deck
# written apart from the characteriser (tests/cases/side_states.sp.j2) with
# a 2 ps step: every side state and phase that the group's when allows.
# - ocftl_carryb_1, A rising, COUT_N falling, at the grid's (7, 7): the delay
#   is the slowest of them (the table once took a state 10.7% faster there);
# - the same group at the probe point (4, 4): the slew is the largest of
#   them (the table once took the slew of the slower phase's run, 10.2% less);
# - ocftl_fa_1, A rising, COUT rising, at max_capacitance and the input slew
#   of the column's largest slew: within max_transition (it once reached
#   1.96 ns at ss).
import pathlib
import re

import jinja2
import pytest
from spice_deck import run_batch

from ocftl import cells, char, tables

ROOT = pathlib.Path(__file__).resolve().parents[1]
CORNER = cells.corner("ss_100C_1v60")
LIBERTY = ROOT / "lib" / f"ocftl__{CORNER.name}.lib"
PATH_RAMP_NS = 0.05 / 0.6


def ramp_ns(slew_ns):
    return slew_ns / 0.6


def settle_ns(load_pf):
    return 2.0 + 120.0 * load_pf


@pytest.fixture(scope="module")
def liberty():
    library = tables.read(LIBERTY)
    return {name: tables.find_cell(library, name) for name in ("ocftl_carryb_1", "ocftl_fa_1")}


def groups(liberty):
    carry = {kind: tables.table(liberty["ocftl_carryb_1"], ("COUT_N", "A", "!CLK", kind))
             for kind in ("cell_fall", "fall_transition")}
    adder = tables.table(liberty["ocftl_fa_1"], ("COUT", "A", "!CLK", "rise_transition"))
    return carry, adder


def runs_of(name, cell, output, slew, load, edge):
    """The four ways of the group: two side states, window and hold."""
    found = []
    sides = ({"B": 1, "C": 0}, {"B": 0, "C": 1}) if cell == "ocftl_carryb_1" else \
        ({"B": 1, "CIN": 0}, {"B": 0, "CIN": 1})
    for index, side in enumerate(sides):
        for hold in (False, True):
            run = f"{name}{index}{'h' if hold else 'w'}"
            ready = 0.1 + PATH_RAMP_NS + settle_ns(load)
            clkb_at = ready
            if hold:
                ready += PATH_RAMP_NS + settle_ns(load)
            others = " ".join(f"pwr_{run}" if level else "0" for level in side.values())
            pins = f"out_{run}" if cell == "ocftl_carryb_1" else f"out_{run} sum_{run}"
            vdd = CORNER.vdd
            low, high = (0.8, 0.2) if edge == "fall" else (0.2, 0.8)
            found.append({"name": run, "cell": cell, "output": output, "side": side, "hold": hold,
                          "slew": slew, "ramp": ramp_ns(slew), "load": load, "clkb_at": clkb_at, "data_at": ready,
                          "others": others, "pins": pins, "edge": edge,
                          "slew_from": low * vdd, "slew_to": high * vdd, "end": ready + ramp_ns(slew) + settle_ns(load)})
    return found


@pytest.fixture(scope="module")
def measured(liberty, tmp_path_factory):
    carry, adder = groups(liberty)
    table = carry["cell_fall"]
    runs = runs_of("corner", "ocftl_carryb_1", "COUT_N", table.index_1[6], table.index_2[6], "fall")
    runs += runs_of("probe", "ocftl_carryb_1", "COUT_N", table.index_1[3], table.index_2[3], "fall")
    row = int(adder.values[:, -1].argmax())
    runs += runs_of("limit", "ocftl_fa_1", "COUT", adder.index_1[row], adder.index_2[-1], "rise")
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(ROOT / "tests" / "cases"),
                                     undefined=jinja2.StrictUndefined)
    deck = environment.get_template("side_states.sp.j2").render(
        models=char.models_file(), process=CORNER.process, temp=CORNER.temp, vdd=CORNER.vdd, half=CORNER.vdd / 2,
        netlists=ROOT / "build" / "extracted", path_ramp=PATH_RAMP_NS, runs=runs,
        stop=max(run["end"] for run in runs))
    folder = tmp_path_factory.mktemp("side_states")
    found = {name: value * 1e9 for name, value in run_batch(folder, "side_states.sp", deck, timeout=900).items()}
    for each in runs:
        for kind in ("d", "s"):
            assert f"{kind}_{each['name']}" in found, f"ngspice printed no {kind}_{each['name']}"
    return found


def ways(measured, kind, name):
    return [value for key, value in measured.items() if re.fullmatch(rf"{kind}_{name}\d[wh]", key)]


def test_carryb_delay_at_the_grid_corner_is_the_slowest_side_state(liberty, measured):
    table = groups(liberty)[0]["cell_fall"]
    delays = ways(measured, "d", "corner")
    assert len(delays) == 4
    assert table.values[6][6] == pytest.approx(max(delays), rel=0.02)


def test_carryb_slew_at_the_probe_point_is_the_largest(liberty, measured):
    table = groups(liberty)[0]["fall_transition"]
    slews = ways(measured, "s", "probe")
    assert len(slews) == 4
    assert table.values[3][3] == pytest.approx(max(slews), rel=0.03)


def test_fa_1_dq_slew_at_max_capacitance_within_max_transition(liberty, measured):
    adder = groups(liberty)[1]
    slews = ways(measured, "s", "limit")
    assert len(slews) == 4
    assert max(slews) <= cells.MAX_TRANSITION_NS
    assert adder.values[:, -1].max() == pytest.approx(max(slews), rel=0.03)
    assert adder.values[:, -1].max() <= cells.MAX_TRANSITION_NS
