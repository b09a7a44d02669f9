# ---------------------------------------------------------------------------
# test_char.py  searches, sequences and sessions of the characteriser
# ---------------------------------------------------------------------------
import math
import shutil

import numpy as np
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
def test_least_passing_near_a_good_guess_takes_four_trials():
    limit, tried = 0.3e-9, []

    def passes(lead):
        tried.append(lead)
        return lead >= limit
    found = char.least_passing_near(passes, 0.301e-9, 4e-12)
    assert limit <= found <= limit + char.SETUP_RESOLUTION
    assert len(tried) == 4


@pytest.mark.parametrize("guess", [-2e-9, -0.1e-9, 0.2999e-9, 0.3001e-9, 0.8e-9, 5e-9])
def test_least_passing_near_widens_from_either_side(guess):
    limit = 0.3e-9
    found = char.least_passing_near(lambda lead: lead >= limit, guess, 16e-12)
    assert limit <= found <= limit + char.SETUP_RESOLUTION


def test_least_passing_near_just_past_the_limit():
    limit = 0.3e-9
    found = char.least_passing_near(lambda lead: lead >= limit, limit + 1e-15, 1e-12)
    assert found == pytest.approx(limit + 1e-15 + 1e-12)
    found = char.least_passing_near(lambda lead: lead >= limit, limit - 1e-15, 1e-12)
    assert limit <= found <= limit + char.SETUP_RESOLUTION


def test_least_passing_near_gives_up_after_its_trials():
    with pytest.raises(CharError, match="trials"):
        char.least_passing_near(lambda lead: True, 0.0, 1e-12)
    with pytest.raises(CharError, match="trials"):
        char.least_passing_near(lambda lead: False, 0.0, 1e-12)


def test_setup_guesses_follow_the_earlier_table_or_the_neighbours():
    earlier = [[0.5, 0.4, 0.3], [0.45, 0.35, 0.25], [-0.1, -0.2, -0.4]]
    table = [[None] * 3 for _ in range(3)]
    assert char.setup_guess(table, 0, 0, earlier) == (0.5, 0.016)
    table[0][0] = 0.52
    assert char.setup_guess(table, 0, 1, earlier) == (pytest.approx(0.42), 0.008)
    table[0][1], table[1][0] = 0.43, 0.40
    # the shifts of the neighbours: up +0.03, left -0.05, corner +0.02
    assert char.setup_guess(table, 1, 1, earlier) == (pytest.approx(0.35 + 0.03 - 0.05 - 0.02), 0.004)


def test_setup_guesses_of_a_first_table():
    table = [[0.5, 0.4, None], [0.45, None, None], [None, None, None]]
    assert char.setup_guess(table, 1, 1, None) == (pytest.approx(0.35), 0.016)
    assert char.setup_guess(table, 0, 2, None) == (0.4, 0.064)
    assert char.setup_guess(table, 2, 0, None) == (0.45, 0.064)
    assert char.setup_guess([[None]], 0, 0, None) == (char.FIRST_SETUP_NS, 0.1)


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


def test_largest_within_lands_on_the_unit_below_the_limit():
    for limit in (0.02, 0.0335, 0.03349, 0.0005, 0.1995):
        found = char.largest_within(lambda load: load, limit, 0.0005, 0.2, 0.0005)
        assert found <= limit + 1e-12 and found + 0.0005 > limit


def test_largest_within_takes_few_trials_on_a_straight_figure():
    tried = []

    def figure(load):
        tried.append(load)
        return 0.02 + 30 * load
    found = char.largest_within(figure, 1.0, 0.0005, 0.2, 0.0005)
    assert found == pytest.approx(0.0325)
    assert len(tried) <= 5


def test_largest_within_on_a_bent_figure():
    found = char.largest_within(lambda load: math.sqrt(load), math.sqrt(0.0431), 0.0005, 0.2, 0.0005)
    assert found == pytest.approx(0.043)
    found = char.largest_within(lambda load: load ** 3, 0.0431 ** 3, 0.0005, 0.2, 0.0005)
    assert found == pytest.approx(0.043)


def test_largest_within_limits_at_the_ends():
    assert char.largest_within(lambda load: load, 1.0, 0.0005, 0.2, 0.0005) == 0.2
    with pytest.raises(CharError):
        char.largest_within(lambda load: load, 0.0004, 0.0005, 0.2, 0.0005)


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


class Made:
    """A way of making an edge, with set figures."""

    def __init__(self, clkb, delay, slew, energy=0.1, edges=("fall",)):
        self.clkb, self.delay, self.slew, self.energy, self.edges = clkb, delay, slew, energy, edges

    def run(self, work, cell, slew, load):
        return {edge: {"delay": self.delay, "slew": self.slew, "energy": self.energy} for edge in self.edges}

    def state(self):
        return {"CLKB": self.clkb}


def test_worst_of_takes_the_slowest_delay_and_the_largest_slew_in_both_orders():
    # the slower run has the smaller slew, as in the window and hold phases of a fall
    window, hold = Made(0, 0.2, 0.16, energy=0.5), Made(1, 0.3, 0.14, energy=0.7)
    for choices in ([window, hold], [hold, window]):
        point = char.worst_of(None, "ocftl_carryb_1", choices, 0.1, 0.01)["fall"]
        assert point["delay"] == 0.3 and point["slew"] == 0.16 and point["energy"] == 0.7
        assert point["state"] == {"CLKB": 1} and point["slew_state"] == {"CLKB": 0}


def test_worst_of_one_way_is_that_run():
    point = char.worst_of(None, "ocftl_inv_1", [Made(0, 0.2, 0.16)], 0.1, 0.01)["fall"]
    assert point == {"delay": 0.2, "slew": 0.16, "energy": 0.1}


def test_worst_of_takes_each_edge_apart():
    first, second = Made(0, 0.2, 0.1, edges=("rise", "fall")), Made(1, 0.1, 0.2, edges=("rise", "fall"))
    entry = char.worst_of(None, "ocftl_inv_1", [first, second], 0.1, 0.01)
    assert set(entry) == {"rise", "fall"}
    assert entry["rise"]["delay"] == 0.2 and entry["rise"]["slew"] == 0.2


def test_worst_of_refuses_no_way_and_mixed_edges():
    with pytest.raises(CharError):
        char.worst_of(None, "ocftl_inv_1", [], 0.1, 0.01)
    with pytest.raises(CharError):
        char.worst_of(None, "ocftl_inv_1", [Made(0, 0.2, 0.1), Made(1, 0.2, 0.1, edges=("rise",))], 0.1, 0.01)


# ===========================================================================
# max_capacitance against max_transition
# ===========================================================================
class Loads:
    def largest_load(self, figure, limit, highest=0.2):
        return char.largest_within(figure, limit, 0.0005, highest, 0.0005)


def straight(slope_ns_per_pf, base_ns=0.1):
    return lambda load: base_ns + slope_ns_per_pf * load


def test_grid_top_is_the_grids_largest_load():
    assert char.grid_top(0.03379) == cells.loads(0.0335)[-1]


def test_transition_limit_keeps_a_first_guess_that_passes():
    slews = {"a": straight(30), "b": straight(34.9)}
    load, checks = char.transition_limit(Loads(), list(slews), lambda key, load: slews[key](load), 0.04)
    assert load == cells.loads(0.04)[-1] and checks == 1


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_transition_limit_lowers_to_the_slowest_key_in_both_orders(order):
    # b crosses 1.5 ns at 40.1 fF, a at 46.7 fF
    slews = {"a": straight(30), "b": straight(34.9)}
    load, checks = char.transition_limit(Loads(), list(order), lambda key, load: slews[key](load), 0.05)
    assert load == cells.loads(0.04)[-1] and checks == 2


def test_transition_limit_just_past_the_limit():
    # 1.496 ns at 40 fF passes, and 1.513 ns at the next half femtofarad does not
    slews = {"a": straight(34.9)}
    assert char.transition_limit(Loads(), ["a"], lambda key, load: slews[key](load), 0.0405)[0] == \
        cells.loads(0.04)[-1]


def test_transition_limit_gives_up_after_its_rounds():
    # b passes in every search and fails in every check, which runs a first
    checked = []

    def slew_of(key, load):
        if key == "a":
            checked.append(load)
            return 0.1
        return 1.6 if checked and checked[-1] == load else 0.1 + 30 * load
    with pytest.raises(CharError, match="after"):
        char.transition_limit(Loads(), ["a", "b"], slew_of, 0.05)
    assert len(checked) == char.LIMIT_ROUNDS


# ===========================================================================
# Charge meters
# ===========================================================================
def test_a_meter_gives_the_charge_with_the_operating_point_current_added():
    spec = cells.cell("ocftl_inv_1")
    fixture = char.Fixture(0, spec, ["A", "CLK", "CLKB", "VGND", "VNB", "VPB", "VPWR", "Y"])
    source, node = fixture.meters()[0]
    first, step = -40e-6, -10e-6
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    held = np.array([0.0, 0.0, 1e-9, 2e-9]) * step / char.METER_F
    table = {"time": time, f"i({source})": np.array([first, first, first + step, first + step]),
             f"v({node})": first * char.METER_OHM + held}
    waves = char.Waves(table, fixture, 1.8)
    assert waves.charge(source, 1e-9, 3e-9) == pytest.approx(first * 2e-9 + step * 2e-9)
    assert waves.supply_energy(0.0, 1e-9) == pytest.approx(1.8 * 40e-6 * 1e-9)
    assert char.settled_power(waves, 3e-9, span=1e-9) == pytest.approx(1.8 * 50e-6)


def test_every_source_has_a_meter_and_its_vectors():
    spec = cells.cell("ocftl_fa_1")
    fixture = char.Fixture(0, spec, ["A", "B", "CIN", "CLK", "CLKB", "VGND", "VNB", "VPB", "VPWR", "COUT", "SUM"])
    assert [source for source, _ in fixture.meters()] == [fixture.supply] + [fixture.source(pin) for pin in spec.inputs]
    assert len(fixture.vectors(currents=True)) == len(fixture.vectors(currents=False)) + 2 * len(spec.inputs)
    assert "v(xc0_dut.cout_n)" in fixture.vectors(currents=False)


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


def test_clk_of_the_half_adder_moves_an_output_in_every_state():
    spec = cells.cell("ocftl_ha_1")
    assert char.clk_moves_an_output(spec)
    # one stage is low in three states; the last of them, A&B, is taken
    assert [char.low_stages(spec, {"A": a, "B": b}) for a in (0, 1) for b in (0, 1)] == [0, 1, 1, 1]
    assert char.quiet_states(spec, "CLK") == [{"A": 1, "B": 1}]
    assert not char.clk_moves_an_output(cells.cell("ocftl_fa_2"))
    assert char.quiet_states(cells.cell("ocftl_fa_2"), "CLK") == [{"A": 1, "B": 1, "CIN": 1}]


def test_setup_plans_of_the_stages():
    assert set(char.setup_plans(cells.cell("ocftl_inv_1"))) == {("A", 1)}
    assert set(char.setup_plans(cells.cell("ocftl_sumb_1"))) == {(pin, 1) for pin in ("A", "B", "C", "K_N")}
    assert set(char.setup_plans(cells.cell("ocftl_fa_1"))) == {(pin, level) for pin in ("A", "B", "CIN") for level in (0, 1)}
    assert set(char.setup_plans(cells.cell("ocftl_fa_2"))) == {(pin, level) for pin in ("A", "B", "CIN") for level in (0, 1)}
    # a rising input of ocftl_ha_1 can pull K_N low and need SUM_N to rise
    assert set(char.setup_plans(cells.cell("ocftl_ha_1"))) == {(pin, level) for pin in ("A", "B") for level in (0, 1)}


def test_arc_plans_of_a_stage():
    plans = char.data_arc_plans(cells.cell("ocftl_carryb_1"), "COUT_N", "A")
    assert [(sense, when, edge, before, len(found)) for sense, when, edge, before, found in plans] == [
        ("negative_unate", "!CLK", "fall", 0, 6), ("negative_unate", "!CLK&!CLKB", "rise", 1, 4)]
    # two sides, each in the window and hold, and in the window after a C-Q rise
    for *_, found in plans:
        assert sum(candidate.after_cq for candidate in found) == 2
        assert all(candidate.clkb == 0 for candidate in found if candidate.after_cq)


@pytest.mark.parametrize("cell, output, side, high", [
    ("ocftl_carryb_1", "COUT_N", {"B": 0, "C": 1}, 0),     # COUT_N = !A
    ("ocftl_carryb_1", "COUT_N", {"B": 1, "C": 0}, 0),
    ("ocftl_inv_1", "Y", {}, 0),
    ("ocftl_fa_1", "COUT", {"B": 1, "CIN": 0}, 0),        # COUT = A, behind an inverter: its stage is high at A = 0
    ("ocftl_fa_1", "SUM", {"B": 1, "CIN": 0}, 1),         # SUM = !A: its stage is high at A = 1
])
def test_stage_high(cell, output, side, high):
    assert char.stage_high(cells.cell(cell), output, "A", side) == high


def test_stage_high_refuses_a_side_that_holds_the_output():
    with pytest.raises(CharError):
        char.stage_high(cells.cell("ocftl_carryb_1"), "COUT_N", "A", {"B": 1, "C": 1})


class History:
    """A corner whose runs are counted: the window history and single edges."""

    def __init__(self):
        self.runs, self.histories, self.edges = {}, [], []

    def window_history(self, cell, output, pin, side, high, slew_ns, load_pf):
        self.histories.append((pin, high))
        return [{"fall": {"move": 1}}, {"rise": {"move": 2}}, {"fall": {"move": 3}}]

    def data_edge(self, cell, output, pin, side, before, clkb, slew_ns, load_pf):
        self.edges.append((before, clkb))
        return {"edge": {"before": before, "clkb": clkb}}


def test_the_window_history_serves_three_candidates_from_one_run():
    work, side = History(), {"B": 0, "C": 1}           # COUT_N = !A: high at A = 0
    Candidate = char.Candidate
    direct_fall = Candidate("COUT_N", side, "A", 0, 0)
    release_after_cq = Candidate("COUT_N", side, "A", 1, 0, after_cq=True)
    fall_after_cq = Candidate("COUT_N", side, "A", 0, 0, after_cq=True)
    assert direct_fall.run(work, "ocftl_carryb_1", 0.1, 0.01) == {"fall": {"move": 1}}
    assert release_after_cq.run(work, "ocftl_carryb_1", 0.1, 0.01) == {"rise": {"move": 2}}
    assert fall_after_cq.run(work, "ocftl_carryb_1", 0.1, 0.01) == {"fall": {"move": 3}}
    assert work.histories == [("A", 0)] and work.edges == []
    # the release contended since reset and the fall in hold are runs of their own
    Candidate("COUT_N", side, "A", 1, 0).run(work, "ocftl_carryb_1", 0.1, 0.01)
    Candidate("COUT_N", side, "A", 0, 1).run(work, "ocftl_carryb_1", 0.1, 0.01)
    assert work.edges == [(1, 0), (0, 1)] and len(work.histories) == 1
    with pytest.raises(CharError):
        Candidate("COUT_N", side, "A", 0, 1, after_cq=True).run(work, "ocftl_carryb_1", 0.1, 0.01)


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


class Lagging:
    """Made-up waves of a trial: every pin as its PWL events give it, and
    the output following the stage function 50 ps behind each pin move,
    or stuck high if stuck."""

    def __init__(self, start, events, stop, vdd, stuck=False):
        self.vdd = vdd
        self.time = [index * 1e-12 for index in range(int(stop / 1e-12) + 1)]
        self.levels = {pin: self.pwl(level, [event for event in events if event[1] == pin])
                       for pin, level in start.items()}
        spec = cells.cell("ocftl_carryb_1")
        output = []
        for index, _ in enumerate(self.time):
            past = max(0, index - 50)
            state = {pin: int(values[past] > vdd / 2) for pin, values in self.levels.items()}
            evaluated = library_evaluate(spec, state)
            output.append(vdd if stuck else vdd * evaluated)
        self.levels["COUT_N"] = output

    def pwl(self, level, events):
        values, value = [], level * self.vdd
        for moment in self.time:
            for at, _, new, slew_ns in events:
                length = char.ramp(slew_ns)
                if at <= moment <= at + length:
                    value = (1 - new) * self.vdd + (2 * new - 1) * self.vdd * (moment - at) / length
                elif moment > at + length:
                    value = new * self.vdd
            values.append(value)
        return values

    def volts(self, pin):
        return self.levels[pin]

    def supply_energy(self, start, end):
        return 0.0


def library_evaluate(spec, state):
    """COUT_N of ocftl_carryb_1 with CLK low, and 0 in reset."""
    if state["CLK"]:
        return 0
    return int(char.library.evaluate(spec.output("COUT_N").evaluate, state))


class LaggingBench:
    def __init__(self, stuck=False):
        self.vdd, self.stuck = 1.8, stuck

    def trial(self, cell, start, events, load_pf, stop, output=None):
        return Lagging(start, events, stop, self.vdd, self.stuck)


def test_window_history_measures_three_edges_of_one_run():
    work = char.Corner(LaggingBench())
    found = work.window_history("ocftl_carryb_1", "COUT_N", "A", {"B": 0, "C": 1}, 0, 0.03, 0.0005)
    assert [list(edges) for edges in found] == [["fall"], ["rise"], ["fall"]]
    for edges in found:
        (figures,) = edges.values()
        assert figures["delay"] == pytest.approx(0.05, abs=0.002)


def test_window_history_refuses_an_output_that_stands_at_the_wrong_level():
    # the output never falls, so it stands high when the pin moves to release it
    with pytest.raises(CharError, match="move 2"):
        char.Corner(LaggingBench(stuck=True)).window_history("ocftl_carryb_1", "COUT_N", "A", {"B": 0, "C": 1}, 0,
                                                              0.03, 0.0005)
