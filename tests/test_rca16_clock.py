# ---------------------------------------------------------------------------
# test_rca16_clock.py  the clock part of the rca16 energy against a hand value
# ---------------------------------------------------------------------------
# The rca16 bench's energy per add counts the adder's clock: the window
# driver's supply and the CLK source's charge into the adder cells and the
# driver. At tt and ss, on a two-add copy of the deck, that part is compared with
# a hand value: vdd^2 times the Liberty's CLK and CLKB rise capacitances of
# the 32 cells, plus the driver's own load, which a second run of the driver
# alone on the same CLK gives. The Liberty's capacitance of a pin is the
# largest of its legal states (doc/characterisation.md, section 3), and the
# adder's CLKB pins draw less in the states of these adds, so the bounds are
# not centred on 1. Each still fails a factor of 2 either way, in the whole
# and in either part.
import importlib.util
import pathlib
import re

import pytest

from ocftl import benchpost, cells, tables, waves
from test_crosscheck import finish, start

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("gen_rca16", ROOT / "benches" / "gen_rca16.py")
gen_rca16 = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gen_rca16)

# the first two adds: every bit propagates, with carry in 0 and 1
ADDS = gen_rca16.vectors()[:2]
STAGES = {"ocftl_carryb_1": 16, "ocftl_sumb_1": 16}
CORNERS = ["tt_025C_1v80", "ss_100C_1v60"]


def body(text):
    return text.split("\n", 1)[1].replace(".include benches/", f".include {ROOT}/benches/")


def driver_alone(deck):
    """The deck's supplies, clock, meter and window driver, with no adder."""
    keep = [line for line in deck.splitlines()
            if re.match(r"(\.include|VPWR|VGND|VCLK |VCLKA|Xdriver|\.tran)", line)]
    return "\n".join(["window driver alone"] + keep + [".control", "run", "set wr_singlescale", "set wr_vecnames",
                             "option numdgt=7", "wrdata alone.dat v(CLK) v(CLKB) i(VPWR) i(VCLK)",
                             "quit", ".endc", ".end"]) + "\n"


@pytest.fixture(scope="module", params=CORNERS)
def figures(request, tmp_path_factory):
    corner = request.param
    vdd = cells.corner(corner).vdd
    root = tmp_path_factory.mktemp(f"rca16_clock_{corner}")
    deck = gen_rca16.deck(adds=ADDS)
    runs = [start(root / "adder", body(deck), corner), start(root / "alone", body(driver_alone(deck)), corner)]
    for process in runs:
        finish(process)
    bench = benchpost.rca16(waves.read_table(root / "adder" / "rca16.dat"), vdd, adds=len(ADDS))

    alone = waves.read_table(root / "alone" / "alone.dat")
    time, clk = waves.column(alone, "time"), waves.column(alone, "v(clk)")
    supply = benchpost.supply_energy(time, clk, waves.column(alone, "i(vpwr)"), vdd)[1:len(ADDS) + 1]
    into = benchpost.clock_energy(time, clk, waves.column(alone, "i(vclk)"), vdd, delivered=-1)[:len(ADDS)]
    own = (benchpost.mean(supply) + benchpost.mean(into)) * 1e15

    library = tables.read(ROOT / "lib" / f"ocftl__{corner}.lib")
    hand = {}
    for pin in ("CLK", "CLKB"):
        farads = sum(count * float(tables.pins(tables.find_cell(library, cell))[pin]["rise_capacitance"])
                     for cell, count in STAGES.items()) * 1e-12
        hand[pin] = farads * vdd ** 2 * 1e15
    return bench, own, hand


def test_the_clock_part_against_the_hand_value(figures):
    bench, own, hand = figures
    clock = bench["energy_fj"] - bench["energy_cells_fj"]
    assert 0.75 <= clock / (hand["CLK"] + hand["CLKB"] + own) <= 1.1


def test_the_clk_charge_into_the_cells_against_their_capacitance(figures):
    bench, _, hand = figures
    assert 0.8 <= bench["energy_clk_cells_fj"] / hand["CLK"] <= 1.25


def test_the_driver_supply_against_its_load_and_its_own(figures):
    bench, own, hand = figures
    # the driver's supply charges the adder's CLKB pins on top of what it
    # draws alone; the Liberty's CLKB capacitance is the largest state's
    driver = bench["energy_driver_fj"] + bench["energy_clk_driver_fj"]
    assert 0.75 <= driver / (hand["CLKB"] + own) <= 1.05
    assert driver - own > 0.25 * hand["CLKB"]
