# ---------------------------------------------------------------------------
# test_cq_history.py  window arcs after a C-Q rise, against the Liberty
# ---------------------------------------------------------------------------
"""A second simulation of window arcs in two histories of the same window:
the stage contended since reset, and the stage risen in its C-Q, pulled low
by the pin and then released. The Liberty states each delay entry as the
slowest of the states and phases of its group, so it must be at least the
delay of each history, within 1% for the difference of the two simulations.
The pin's move, the load and the time from the CLK fall are the
characteriser's (python/ocftl/char.py: ramp, settle, LEAD, PATH_SLEW_NS).

The cases: ocftl_sumb_1 A to SUM_N rise with B = C = 0 and K_N = 1 at
ss_100C_1v60, the table's largest slew and load, where the Liberty fell 5%
short of the history after a C-Q rise before the characteriser took it; and
ocftl_ha_1 B to SUM fall with A = 0 at tt_025C_1v80, 53 ps and 0.5 fF, the
entry that signoff's arcs check simulates only contended since reset
(signoff/pending, ocftl:arcs:ocftl_ha_1/tt_025C_1v80/delay/B-SUM@!CLK&!CLKB&!A/fall)."""
import pathlib

import jinja2
import pytest
from spice_deck import run_batch

from ocftl import cells, char, tables

ROOT = pathlib.Path(__file__).resolve().parents[1]
SHORT = 0.01          # the share by which the Liberty may lie under a second simulation

# name: cell, corner, table key, slew and load index, the pin, its level that
# holds the stage contended, the pin and output edges, the stage node, and
# the instance ports with P for the pin and OUT for the output
CASES = {
    "sumb_1_ss": ("ocftl_sumb_1", "ss_100C_1v60", ("SUM_N", "A", "!CLK&!CLKB", "cell_rise"), -1, -1, 1,
                  "fall", "rise", "v(out{n})", "p{n} 0 0 high clk clkb 0 0 pwr{n} pwr{n} out{n}"),
    "ha_1_tt": ("ocftl_ha_1", "tt_025C_1v80", ("SUM", "B", "!CLK&!CLKB&!A", "cell_fall"), 2, 0, 1,
                "fall", "fall", "v(x{n}.sum_n)", "0 p{n} clk clkb 0 0 pwr{n} pwr{n} cout{n} out{n}"),
}


def entry(case):
    cell, corner, key, slew, load = CASES[case][:5]
    table = tables.table(tables.find_cell(tables.read(ROOT / "lib" / f"ocftl__{corner}.lib"), cell), key)
    return {"slew": table.index_1[slew], "load": table.index_2[load], "delay": table.values[slew][load]}


@pytest.fixture(scope="module", params=sorted(CASES))
def case(request, tmp_path_factory):
    name = request.param
    cell, corner_name, _, _, _, contended, pin_edge, out_edge, node, ports = CASES[name]
    corner, found = cells.corner(corner_name), entry(name)
    folder = tmp_path_factory.mktemp(f"cq_history_{name}")
    settle_ns = char.settle(found["load"]) * 1e9
    path_ramp = char.ramp(char.PATH_SLEW_NS) * 1e9
    pull = char.LEAD * 1e9 + settle_ns + path_ramp       # the characteriser's ready
    release = pull + settle_ns + path_ramp
    ramp = char.ramp(found["slew"]) * 1e9
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(ROOT / "tests" / "cases"),
                                     undefined=jinja2.StrictUndefined)
    deck = environment.get_template("cq_history.sp.j2").render(
        cell=cell, pin=CASES[name][2][1], output=CASES[name][2][0], side=CASES[name][2][2],
        models=char.models_file(), process=corner.process, temp=corner.temp, vdd=corner.vdd, half=corner.vdd / 2,
        netlists=ROOT / "build" / "extracted", chgtol=char.CHGTOL, path_ramp=path_ramp, ramp=ramp,
        pull=pull, release=release, load=found["load"], stop=release + ramp + settle_ns, contended=contended,
        pin_edge=pin_edge, out_edge=out_edge, node=node.format(n=2),
        ports_1=ports.format(n=1), ports_2=ports.format(n=2))
    measured = run_batch(folder, "cq_history.sp", deck)
    for key in ("before_pull", "before_move", "d_contended", "d_after_cq"):
        assert key in measured, f"ngspice printed no {key}"
    return {"name": name, "vdd": corner.vdd, "entry": found, **measured}


def test_the_second_history_is_what_it_says(case):
    """The stage of x2 was high after its C-Q rise and low once the pin had pulled it."""
    assert case["before_pull"] > 0.9 * case["vdd"]
    assert case["before_move"] < 0.3


def test_liberty_covers_contention_since_reset(case):
    """The characteriser's first history, and signoff's."""
    assert case["entry"]["delay"] >= (1 - SHORT) * case["d_contended"] * 1e9


def test_liberty_covers_the_history_after_a_cq_rise(case):
    """The history that every stage of a ripple goes through."""
    assert case["entry"]["delay"] >= (1 - SHORT) * case["d_after_cq"] * 1e9
