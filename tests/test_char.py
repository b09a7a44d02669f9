# ---------------------------------------------------------------------------
# test_char.py  searches, sequences and sessions of the characteriser
# ---------------------------------------------------------------------------
import math
import shutil

import pytest

from ocftl import cells, char
from ocftl.char import CharError
from ocftl.session import Session, SessionError


# ===========================================================================
# Waveforms
# ===========================================================================
def test_waveform_ramps_take_the_slew_as_60_percent():
    points = char.waveform(1, [(1e-9, 0, 0.06)], 1.8)
    assert points == pytest.approx([0, 1.8, 1e-9, 1.8, 1.1e-9, 0])


def test_waveform_edges_in_any_order_are_sorted():
    points = char.waveform(0, [(3e-9, 0, 0.06), (1e-9, 1, 0.06)], 1.8)
    assert points[2::2] == pytest.approx([1e-9, 1.1e-9, 3e-9, 3.1e-9])


def test_overlapping_edges_fail():
    with pytest.raises(CharError):
        char.waveform(0, [(1e-9, 1, 0.6), (1.5e-9, 0, 0.06)], 1.8)


# ===========================================================================
# Searches
# ===========================================================================
def test_least_passing_finds_the_edge_from_the_passing_side():
    limit = 0.3e-9
    found = char.least_passing(lambda lead: lead >= limit, -0.5e-9, 2e-9, 20)
    assert limit <= found < limit + 1e-11


def test_least_passing_just_past_the_limit():
    limit = 0.3e-9
    found = char.least_passing(lambda lead: lead >= limit, -0.5e-9, limit + 1e-15, 20)
    assert found == pytest.approx(limit, abs=1e-14)


def test_least_passing_needs_a_failing_and_a_passing_end():
    with pytest.raises(CharError):
        char.least_passing(lambda lead: True, -0.5e-9, 2e-9, 10)
    with pytest.raises(CharError):
        char.least_passing(lambda lead: False, -0.5e-9, 2e-9, 10)


def test_failing_late_steps_until_a_lead_fails():
    limit = -0.1e-9
    assert char.failing_late(lambda lead: lead >= limit, -0.02e-9, 0.05e-9) == pytest.approx(-0.12e-9)
    assert char.failing_late(lambda lead: lead >= limit, -0.11e-9, 0.05e-9) == pytest.approx(-0.11e-9)
    with pytest.raises(CharError):
        char.failing_late(lambda lead: True, -0.02e-9, 0.05e-9, tries=6)


def test_parts_of_the_cells():
    assert char.parts(cells.cell("ocftl_inv_1")) == [None]
    assert char.parts(cells.cell("ocftl_fa_1")) == ["COUT", "SUM", "pins"]


def test_merge_orders_arcs_by_output_and_takes_the_pins_part():
    spec = cells.cell("ocftl_fa_1")

    def piece(output, pins=False):
        found = {"area": 30.0, "slews": [0.01], "arcs": [{"output": output, "related": "CLK"}],
                 "limits": {output: {}}, "max_capacitance": {output: 0.1}, "loads": {output: [0.1]}}
        if pins:
            found.update(arcs=[], setup={"A": 1}, inputs={"A": 2}, leakage={"1": 3}, contention_nw={"1": 4})
        return found
    for order in ([piece("SUM"), piece("COUT"), piece("SUM", True)], [piece("COUT"), piece("SUM", True), piece("SUM")]):
        merged = char.merge(spec, order)
        assert [arc["output"] for arc in merged["arcs"]] == ["COUT", "SUM"]
        assert merged["setup"] == {"A": 1} and merged["leakage"] == {"1": 3}
        assert set(merged["max_capacitance"]) == {"COUT", "SUM"}


def test_largest_within_stays_within():
    limit = 0.02
    found = char.largest_within(lambda load: load <= limit, 0.0005, 0.2, 16)
    assert found <= limit
    assert found > limit * 0.999


def test_largest_within_limits_at_the_ends():
    assert char.largest_within(lambda load: True, 0.0005, 0.2, 16) == 0.2
    with pytest.raises(CharError):
        char.largest_within(lambda load: load < 0.0005, 0.0005, 0.2, 16)


def test_floor_to_half_femtofarads():
    assert char.floor_to(0.03379, 0.0005) == pytest.approx(0.0335)
    assert char.floor_to(0.0335, 0.0005) == pytest.approx(0.0335)


# ===========================================================================
# Picking the slowest side state
# ===========================================================================
def test_slowest_state_in_both_orders():
    window = ({"CLKB": 0}, 0.05, {"delay": 0.05})
    hold = ({"CLKB": 1}, 0.06, {"delay": 0.06})
    assert char.slowest_state([window, hold])[0] == {"CLKB": 1}
    assert char.slowest_state([hold, window])[0] == {"CLKB": 1}
    with pytest.raises(CharError):
        char.slowest_state([])


def test_slower_phase_point_by_point_in_both_orders():
    class Made:
        def __init__(self, clkb, delay):
            self.clkb, self.delay = clkb, delay

        def run(self, work, cell, slew, load):
            return {"fall": {"delay": self.delay, "slew": 1.0}}

    window, hold = Made(0, 0.2), Made(1, 0.3)
    for choices in ([window, hold], [hold, window]):
        point = char.slower_phase(None, "ocftl_inv_1", choices, "fall", 0.1, 0.01)
        assert point["fall"]["delay"] == 0.3 and point["fall"]["state"] == {"CLKB": 1}
    assert "state" not in char.slower_phase(None, "ocftl_inv_1", [window], "fall", 0.1, 0.01)["fall"]


# ===========================================================================
# States
# ===========================================================================
def test_states_of_the_eeftl_inverter():
    spec = cells.cell("ocftl_inv_1")
    assert char.quiet_states(spec, "CLK") == [{"A": 1}]
    assert char.quiet_states(spec, "CLKB") == [{"A": 0, "CLK": 0}, {"A": 1, "CLK": 0}]
    assert char.quiet_states(spec, "A") == [{"CLK": 1, "CLKB": 0}]
    rests = char.resting_states(spec)
    assert char.contention_states(spec) == [{"A": 1, "CLK": 0, "CLKB": 0}]
    assert {"A": 0, "CLK": 0, "CLKB": 1} in rests
    assert not any(state["CLK"] and state["CLKB"] for state in rests)
    assert char.condition({"A": 1, "CLK": 0}) == "A&!CLK"
    assert char.condition({}) == "1"


def test_states_of_the_adder():
    spec = cells.cell("ocftl_fa_1")
    # both stages low only with every input high
    assert char.quiet_states(spec, "CLK") == [{"A": 1, "B": 1, "CIN": 1}]
    # every state but all inputs low has a stage low in the window
    assert len(char.contention_states(spec)) == 7
    assert [state["A"] for state in char.evaluated_states(spec, "COUT")] == [0, 0, 0, 1]
    assert len(char.evaluated_states(spec, "SUM")) == 4


def test_setup_plans_of_the_stages():
    assert set(char.setup_plans(cells.cell("ocftl_inv_1"))) == {("A", 1)}
    assert set(char.setup_plans(cells.cell("ocftl_sumb_1"))) == {(pin, 1) for pin in ("A", "B", "C", "K_N")}
    assert set(char.setup_plans(cells.cell("ocftl_fa_1"))) == {(pin, level) for pin in ("A", "B", "CIN") for level in (0, 1)}


def test_arc_plans_of_a_stage():
    plans = char.data_arc_plans(cells.cell("ocftl_carryb_1"), "COUT_N", "A")
    assert [(sense, when, edge, before, len(found)) for sense, when, edge, before, found in plans] == [
        ("negative_unate", "!CLK", "fall", 0, 4), ("negative_unate", "!CLK&!CLKB", "rise", 1, 2)]


# ===========================================================================
# Kit and sessions
# ===========================================================================
def test_a_wrong_kit_name_fails():
    with pytest.raises(CharError, match="nokit"):
        char.models_file("nokit")


def test_the_kit_models_are_found():
    assert char.models_file().name == "sky130.lib.spice"


needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")


@pytest.fixture
def divider(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text("divider\nv1 a 0 1.8\nr1 a b 1k\nr2 b 0 1k\n.end\n")
    return deck


@needs_ngspice
def test_session_runs_and_writes(divider, tmp_path):
    with Session(divider, tmp_path / "run") as session:
        session.command("op\nwrdata op.txt v(b)")
    assert float((tmp_path / "run" / "op.txt").read_text().split()[-1]) == pytest.approx(0.9)


@needs_ngspice
@pytest.mark.parametrize("line", ["bogus command", "wrdata x.txt v(nonexistent)", "alter r9 = 1k"])
def test_session_complaints_fail(divider, tmp_path, line):
    with Session(divider, tmp_path / "run") as session:
        with pytest.raises(SessionError):
            session.command(line)


def test_a_missing_simulator_fails(divider, tmp_path):
    with pytest.raises(SessionError):
        Session(divider, tmp_path / "run", program="no-such-ngspice")


@needs_ngspice
def test_a_broken_deck_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken\nx1 a b nosuchcell\n.end\n")
    with pytest.raises(SessionError):
        with Session(deck, tmp_path / "run") as session:
            session.command("op")


def test_ramp_and_settle_scale():
    assert char.ramp(0.06) == pytest.approx(0.1e-9)
    assert char.settle(0.01) > char.settle(0.001)
    assert math.isclose(char.settle(0), 2e-9)
