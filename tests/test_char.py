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


def test_slowest_tables_point_by_point_in_both_orders():
    def one(delay):
        return [[{"rise": {"delay": delay, "slew": 1.0}}]]
    first, second = one(0.2), one(0.3)
    assert char.slowest_tables([first, second])[0][0]["rise"]["delay"] == 0.3
    assert char.slowest_tables([second, first])[0][0]["rise"]["delay"] == 0.3
    mixed_a = [[{"rise": {"delay": 0.2}}, {"rise": {"delay": 0.5}}]]
    mixed_b = [[{"rise": {"delay": 0.4}}, {"rise": {"delay": 0.1}}]]
    merged = char.slowest_tables([mixed_a, mixed_b])
    assert [point["rise"]["delay"] for point in merged[0]] == [0.4, 0.5]


# ===========================================================================
# States
# ===========================================================================
def test_states_of_the_eeftl_inverter():
    spec = cells.cell("ocftl_inv_1")
    assert char.quiet_states(spec, "CLK") == [{"A": 1}]
    assert char.quiet_states(spec, "CLKB") == [{"A": 0, "CLK": 0}, {"A": 1, "CLK": 0}]
    assert char.quiet_states(spec, "A") == [{"CLK": 1, "CLKB": 0}]
    rests = char.resting_states(spec)
    assert {"A": 0, "CLK": 0, "CLKB": 1} in rests
    assert not any(state["CLK"] and state["CLKB"] for state in rests)
    assert char.condition({"A": 1, "CLK": 0}) == "A&!CLK"
    assert char.condition({}) == "1"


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
