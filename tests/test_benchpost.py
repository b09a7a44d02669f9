# ---------------------------------------------------------------------------
# test_benchpost.py  bench figures on made-up waveforms
# ---------------------------------------------------------------------------
import pathlib

import pytest

from ocftl import benchpost, waves
from ocftl.waves import MeasureError

CASES = pathlib.Path(__file__).resolve().parent / "cases"

VDD = 1.8
NS = 1e-9
STEP = 0.01 * NS


def wave(points, end=7 * NS):
    """Sampled piecewise-linear waveform from (time in ns, volts) corners."""
    corners = [(t * NS, v) for t, v in points]
    time, values = [], []
    moment = 0.0
    while moment <= end + STEP / 2:
        for (t0, v0), (t1, v1) in zip(corners, corners[1:]):
            if t0 <= moment <= t1:
                value = v0 + (v1 - v0) * (moment - t0) / (t1 - t0) if t1 > t0 else v1
                break
        else:
            value = corners[-1][1] if moment > corners[-1][0] else corners[0][1]
        time.append(moment)
        values.append(value)
        moment += STEP
    return time, values


# CLK high until 1 ns, low 1..3 ns, high 3..4 ns, low 4..6 ns, high after 6 ns
CLK = [(0, VDD), (1.0, VDD), (1.05, 0), (3.0, 0), (3.05, VDD), (4.0, VDD), (4.05, 0),
       (6.0, 0), (6.05, VDD), (7, VDD)]
CLKB = [(0, 0), (2.0, 0), (2.05, VDD), (3.05, VDD), (3.1, 0), (5.0, 0), (5.05, VDD),
        (6.05, VDD), (6.1, 0), (7, 0)]


def table(**named):
    time, _ = wave(CLK)
    result = {"time": time}
    for name, points in named.items():
        result[name] = wave(points)[1]
    return result


# ===========================================================================
# chain20
# ===========================================================================
def chain_table(levels_by_phase):
    """levels_by_phase: for each evaluate, a list of 21 node levels (n0 = input)."""
    named = {"v(clk)": CLK}
    for node in range(21):
        first, second = levels_by_phase[0][node], levels_by_phase[1][node]
        named[f"v(n{node})"] = [(0, 0), (1.5, first), (3.5, first), (3.6, 0), (4.5, second), (6.5, second)]
    return table(**named)


def ideal(value):
    return [VDD * (value ^ (node % 2)) for node in range(21)]


def test_chain20_all_right():
    figures = benchpost.chain20(chain_table([ideal(0), ideal(1)]), VDD)
    assert figures == {"even_errors": 0, "stage_errors": 0, "level_margin_mv": pytest.approx(360)}


@pytest.mark.parametrize("phase, stage, level, even, total", [
    (1, 4, 0.79 * VDD, 1, 1),     # even stage just short of the high band
    (1, 4, 0.81 * VDD, 0, 0),     # just inside it
    (1, 3, 0.21 * VDD, 0, 1),     # odd stage just above the low band
    (1, 3, 0.19 * VDD, 0, 0),
    (0, 6, 0.9, 1, 1),            # stuck between the rails
])
def test_chain20_band(phase, stage, level, even, total):
    phases = [ideal(0), ideal(1)]
    phases[phase][stage] = level
    figures = benchpost.chain20(chain_table(phases), VDD)
    assert (figures["even_errors"], figures["stage_errors"]) == (even, total)


def test_chain20_counts_both_inputs():
    first, second = ideal(0), ideal(1)
    first[2] = VDD
    second[2] = 0.0
    figures = benchpost.chain20(chain_table([first, second]), VDD)
    assert (figures["even_errors"], figures["stage_errors"]) == (2, 2)
    assert figures["level_margin_mv"] == pytest.approx(-1440)


def test_chain20_needs_both_inputs():
    with pytest.raises(MeasureError):
        benchpost.chain20(chain_table([ideal(1), ideal(1)]), VDD)


def test_chain20_refuses_input_between_rails():
    first = ideal(0)
    first[0] = 0.9
    with pytest.raises(MeasureError):
        benchpost.chain20(chain_table([first, ideal(1)]), VDD)


def test_chain20_needs_two_phases():
    named = {"v(clk)": [(0, VDD), (1.0, VDD), (1.05, 0), (3.0, 0), (3.05, VDD), (7, VDD)]}
    named.update({f"v(n{node})": [(0, 0), (7, 0)] for node in range(21)})
    with pytest.raises(MeasureError):
        benchpost.chain20(table(**named), VDD)


# ===========================================================================
# chain20_routed
# ===========================================================================
def routed_table(clkb_rises, late=None):
    """Input 0 then 1; every stage at its level from the start of each
    evaluate except those of late, {(phase, stage): time in ns}, which come
    from the other rail and cross vdd/2 at that time. Even stages rise at
    4.15 ns in the second evaluate. CLKB rises through vdd/2 at clkb_rises."""
    late = late or {}
    first_rise, second_rise = clkb_rises
    named = {"v(clk)": CLK, "v(clkb)": [(0, 0), (first_rise - 0.025, 0), (first_rise + 0.025, VDD),
                                       (3.05, VDD), (3.1, 0), (second_rise - 0.025, 0),
                                       (second_rise + 0.025, VDD), (6.05, VDD), (6.1, 0), (7, 0)]}
    for node in range(21):
        first, second = ideal(0)[node], ideal(1)[node]
        points = []
        if (0, node) in late:
            at = late[(0, node)]
            points += [(0, VDD - first), (at - 0.025, VDD - first), (at + 0.025, first)]
        else:
            points += [(0, first)]
        points += [(3.05, first), (3.1, 0)]
        if (1, node) in late:
            at = late[(1, node)]
            points += [(at - 0.025, VDD - second), (at + 0.025, second)]
        else:
            points += [(4.1, 0), (4.2, second)]
        points += [(7, second)]
        named[f"v(n{node})"] = points
    return table(**named)


@pytest.mark.parametrize("clkb_rises, late", [
    ((2.025, 4.925), {(0, 20): 1.8, (1, 19): 4.525}),
    ((1.925, 5.025), {(0, 19): 1.525, (1, 20): 4.8}),
])
def test_chain20_routed_pairs_each_window_with_its_own_last_edge(clkb_rises, late):
    """Windows of 1.0 and 0.9 ns and last edges 0.775 and 0.5 ns after the
    CLK fall, in both orders: the least window, the latest edge and the
    least margin of one evaluate, (1.0 - 0.775) / 0.775, not 0.9 against 0.775."""
    figures = benchpost.chain20_routed(routed_table(clkb_rises, late), VDD)
    assert figures["window_ps"] == pytest.approx(900, abs=1)
    assert figures["settle_ps"] == pytest.approx(775, abs=1)
    assert figures["margin_pct"] == pytest.approx(29.03, abs=0.2)
    assert figures["stage_errors"] == 0


@pytest.mark.parametrize("edge, margin", [(1.827, 24.69), (1.823, 25.31)])
def test_chain20_routed_margin_either_side_of_the_row(edge, margin):
    """A last edge 0.802 and 0.798 ns after the CLK fall against a 1.0 ns
    window, just either side of the row's 25%."""
    figures = benchpost.chain20_routed(routed_table((2.025, 5.025), {(0, 20): edge}), VDD)
    assert figures["margin_pct"] == pytest.approx(margin, abs=0.02)


def test_chain20_routed_edge_after_clkb_gives_a_negative_margin():
    figures = benchpost.chain20_routed(routed_table((2.025, 5.025), {(0, 18): 2.5}), VDD)
    assert figures["margin_pct"] < 0


@pytest.mark.parametrize("name", ["v(clkb)", "v(n13)"])
def test_chain20_routed_needs_clkb_and_every_stage(name):
    data = routed_table((2.025, 5.025))
    del data[name]
    with pytest.raises(MeasureError):
        benchpost.chain20_routed(data, VDD)


def test_chain20_routed_needs_a_clkb_rise():
    data = routed_table((2.025, 5.025))
    data["v(clkb)"] = [0.0] * len(data["time"])
    with pytest.raises(MeasureError):
        benchpost.chain20_routed(data, VDD)


# ===========================================================================
# levels
# ===========================================================================
RAIL = [(0, VDD), (7, VDD)]
LOW = [(0, 0), (1.0, 0), (1.1, 0.1), (3.05, 0.1), (3.1, 0), (7, 0)]
HIGH = [(0, 0), (1.0, 0), (1.2, VDD), (3.05, VDD), (3.1, 0), (7, 0)]


def levels_table(low, a_low=RAIL, adder=None):
    named = {
        "v(clk)": CLK, "v(clkb)": CLKB, "v(a_low)": list(a_low), "v(y_low)": low,
        "v(y_high)": [(0, 0), (1.0, 0), (1.2, VDD), (2.5, VDD), (2.6, 1.6), (2.7, VDD), (3.05, VDD), (3.1, 0), (7, 0)],
        "v(clkb_adder)": CLKB, "v(clkb_adder2)": CLKB, "v(one)": RAIL,
        "v(carry_low)": LOW, "v(carry_kill)": LOW, "v(carry_high)": HIGH,
        "v(sum_low)": LOW, "v(sum_glitch)": LOW, "v(sum_high)": HIGH,
        "v(xfa_sum.cout_n)": LOW, "v(xfa_sum.sum_n)": LOW,
        "v(xfa_carry.cout_n)": LOW, "v(xfa_carry.sum_n)": HIGH,
        "v(xfa_glitch.cout_n)": HIGH, "v(xfa_glitch.sum_n)": LOW,
        "v(xfa2_sum.cout_n)": LOW, "v(xfa2_sum.sum_n)": LOW,
        "v(xfa2_carry.cout_n)": LOW, "v(xfa2_carry.sum_n)": HIGH,
        "v(xfa2_glitch.cout_n)": HIGH, "v(xfa2_glitch.sum_n)": LOW,
        "v(xha_carry.k_n)": LOW, "v(xha_carry.sum_n)": HIGH,
        "v(xha_glitch.k_n)": HIGH, "v(xha_glitch.sum_n)": LOW,
    }
    named.update(adder or {})
    return table(**named)


def test_levels_vol_after_settle_both_orders():
    early_peak = [(0, 0), (0.98, 0.9), (1.04, 0.11), (1.2, 0.12), (1.6, 0.10), (2.0, 0.08), (7, 0)]
    late_peak = [(0, 0), (0.98, 0.9), (1.04, 0.11), (1.2, 0.08), (1.6, 0.12), (2.0, 0.10), (7, 0)]
    for low in (early_peak, late_peak):
        figures = benchpost.levels(levels_table(low), VDD)
        assert figures["vol_mv_inv_1"] == pytest.approx(120, abs=1)


def test_levels_vol_waits_for_late_input():
    glitch = [(0, 0), (1.3, 0.9), (1.45, 0.1), (7, 0)]
    held = benchpost.levels(levels_table(glitch), VDD)
    assert held["vol_mv_inv_1"] == pytest.approx(900, abs=5)
    late_a = [(0, 0), (1.45, 0), (1.5, VDD), (7, VDD)]
    moved = benchpost.levels(levels_table(glitch, late_a), VDD)
    assert moved["vol_mv_inv_1"] == pytest.approx(100, abs=5)


def test_levels_swing():
    figures = benchpost.levels(levels_table([(0, 0), (7, 0)]), VDD)
    assert figures["swing_pct_inv_1"] == pytest.approx(1.6 / VDD * 100, abs=0.1)
    assert figures["swing_pct_clkinv_2"] == pytest.approx(100, abs=0.1)


def test_levels_swing_of_a_slow_clkb():
    slow = [(0, 0), (2.0, 0), (2.2, 1.2), (3.2, VDD), (3.3, 0), (7, 0)]
    data = levels_table([(0, 0), (7, 0)])
    data["v(clkb)"] = wave(slow)[1]
    figures = benchpost.levels(data, VDD)
    assert figures["swing_pct_clkinv_2"] == pytest.approx((1.2 + 0.6 * 0.45) / VDD * 100, abs=0.3)


def test_levels_needs_clkb():
    with pytest.raises(MeasureError):
        benchpost.levels({key: value for key, value in levels_table([(0, 0), (7, 0)]).items()
                          if key != "v(clkb)"}, VDD)


# ===========================================================================
# levels of the adder cells
# ===========================================================================
def test_levels_adder_figures():
    figures = benchpost.levels(levels_table([(0, 0), (7, 0)]), VDD)
    for name in ("carryb_1", "sumb_1", "fa_1_carry", "fa_1_sum", "fa_2", "ha_1"):
        assert figures[f"vol_mv_{name}"] == pytest.approx(100, abs=1)
    for name in ("carryb_1", "sumb_1", "fa_1", "fa_2", "ha_1"):
        assert figures[f"swing_pct_{name}"] == pytest.approx(100, abs=0.1)


@pytest.mark.parametrize("name, first, second", [
    ("carryb_1", "v(carry_low)", "v(carry_kill)"),
    ("sumb_1", "v(sum_low)", "v(sum_glitch)"),
    ("fa_1_carry", "v(xfa_carry.cout_n)", "v(xfa_sum.cout_n)"),
    ("fa_1_sum", "v(xfa_sum.sum_n)", "v(xfa_glitch.sum_n)"),
    ("fa_2", "v(xfa2_carry.cout_n)", "v(xfa2_sum.cout_n)"),
    ("fa_2", "v(xfa2_sum.sum_n)", "v(xfa2_glitch.sum_n)"),
    ("fa_2", "v(xfa2_sum.cout_n)", "v(xfa2_sum.sum_n)"),
    ("ha_1", "v(xha_carry.k_n)", "v(xha_glitch.sum_n)"),
])
def test_levels_adder_vol_is_the_worst_in_both_orders(name, first, second):
    higher = [(0, 0), (1.0, 0), (1.1, 0.17), (3.05, 0.17), (3.1, 0), (7, 0)]
    lower = [(0, 0), (1.0, 0), (1.1, 0.12), (3.05, 0.12), (3.1, 0), (7, 0)]
    for pair in ((higher, lower), (lower, higher)):
        figures = benchpost.levels(levels_table([(0, 0), (7, 0)], adder={first: pair[0], second: pair[1]}), VDD)
        assert figures[f"vol_mv_{name}"] == pytest.approx(170, abs=1)


def test_levels_fa_1_swing_is_the_lower_stage_in_both_orders():
    def held(level):
        return [(0, 0), (1.0, 0), (1.2, level), (3.05, level), (3.1, 0), (7, 0)]
    for carry, total in ((1.65, 1.75), (1.75, 1.65)):
        adder = {"v(xfa_glitch.cout_n)": held(carry), "v(xfa_carry.sum_n)": held(total)}
        figures = benchpost.levels(levels_table([(0, 0), (7, 0)], adder=adder), VDD)
        assert figures["swing_pct_fa_1"] == pytest.approx(1.65 / VDD * 100, abs=0.1)


@pytest.mark.parametrize("name, carry, total", [
    ("fa_2", "v(xfa2_glitch.cout_n)", "v(xfa2_carry.sum_n)"),
    ("ha_1", "v(xha_glitch.k_n)", "v(xha_carry.sum_n)"),
])
def test_levels_swing_is_the_lower_inner_node_in_both_orders(name, carry, total):
    def held(level):
        return [(0, 0), (1.0, 0), (1.2, level), (3.05, level), (3.1, 0), (7, 0)]
    for carry_level, total_level in ((1.65, 1.75), (1.75, 1.65)):
        adder = {carry: held(carry_level), total: held(total_level)}
        figures = benchpost.levels(levels_table([(0, 0), (7, 0)], adder=adder), VDD)
        assert figures[f"swing_pct_{name}"] == pytest.approx(1.65 / VDD * 100, abs=0.1)


# VOL of 300 mV and a swing of 80% are the rows' limits; the figures either
# side of them come through unrounded
@pytest.mark.parametrize("name, node", [("fa_2", "v(xfa2_sum.sum_n)"), ("ha_1", "v(xha_carry.k_n)")])
@pytest.mark.parametrize("level", [0.299, 0.301])
def test_levels_vol_either_side_of_the_row(name, node, level):
    low = [(0, 0), (1.0, 0), (1.1, level), (3.05, level), (3.1, 0), (7, 0)]
    figures = benchpost.levels(levels_table([(0, 0), (7, 0)], adder={node: low}), VDD)
    assert figures[f"vol_mv_{name}"] == pytest.approx(level * 1e3, abs=0.2)


@pytest.mark.parametrize("name, node", [("fa_2", "v(xfa2_carry.sum_n)"), ("ha_1", "v(xha_carry.sum_n)")])
@pytest.mark.parametrize("share", [0.799, 0.801])
def test_levels_swing_either_side_of_the_row(name, node, share):
    high = [(0, 0), (1.0, 0), (1.2, share * VDD), (3.05, share * VDD), (3.1, 0), (7, 0)]
    figures = benchpost.levels(levels_table([(0, 0), (7, 0)], adder={node: high}), VDD)
    assert figures[f"swing_pct_{name}"] == pytest.approx(share * 100, abs=0.02)


@pytest.mark.parametrize("name, carry, total", [
    ("sumb_1", "v(carry_high)", "v(sum_glitch)"),
    ("fa_2", "v(xfa2_glitch.cout_n)", "v(xfa2_glitch.sum_n)"),
    ("ha_1", "v(xha_glitch.k_n)", "v(xha_glitch.sum_n)"),
])
def test_levels_sum_glitch_counts_only_after_its_carry_settles(name, carry, total):
    rise = [(0, 0), (1.0, 0), (1.2, VDD), (3.05, VDD), (3.1, 0), (7, 0)]
    early = [(0, 0), (1.0, 0), (1.1, 0.9), (1.15, 0.1), (3.05, 0.1), (3.1, 0), (7, 0)]
    late = [(0, 0), (1.0, 0), (1.3, 0.1), (1.35, 0.9), (1.4, 0.1), (3.05, 0.1), (3.1, 0), (7, 0)]
    for glitch, expected in ((early, 100), (late, 900)):
        adder = {carry: rise, total: glitch}
        figures = benchpost.levels(levels_table([(0, 0), (7, 0)], adder=adder), VDD)
        assert figures[f"vol_mv_{name}"] == pytest.approx(expected, abs=5)


@pytest.mark.parametrize("carry, name", [("v(xfa_glitch.cout_n)", "fa_1_sum"), ("v(xfa2_glitch.cout_n)", "fa_2"),
                                         ("v(xha_glitch.k_n)", "ha_1")])
@pytest.mark.parametrize("level, fails", [(0.89 * VDD, True), (0.91 * VDD, False)])
def test_levels_inner_carry_must_reach_a_rail(carry, name, level, fails):
    points = [(0, 0), (1.0, 0), (1.2, level), (3.05, level), (3.1, 0), (7, 0)]
    data = levels_table([(0, 0), (7, 0)], adder={carry: points})
    if fails:
        with pytest.raises(MeasureError):
            benchpost.levels(data, VDD)
    else:
        assert benchpost.levels(data, VDD)[f"vol_mv_{name}"] == pytest.approx(100, abs=1)


@pytest.mark.parametrize("node", ["v(xfa_glitch.sum_n)", "v(xfa2_sum.sum_n)", "v(xfa2_glitch.cout_n)",
                                  "v(xha_carry.k_n)", "v(xha_glitch.sum_n)", "v(xha_carry.sum_n)"])
def test_levels_needs_every_inner_node(node):
    data = levels_table([(0, 0), (7, 0)])
    del data[node]
    with pytest.raises(MeasureError):
        benchpost.levels(data, VDD)


# The sum stage of finding 7 from the levels bench, its K_N from a carry
# stage. Each file's first line says which run recorded it.
# The first two were recorded on the schematic with a sum pull-up of 0.65 um.
# At ss SUM_N was still falling when K_N passed 90%, so the settled VOL read
# the tail of that fall. The cells now have a 0.42 um sum pull-up, and the
# ss recording of the old sizing stays in as a listed miss.
GLITCHES = [("levels_sumb_glitch_tt.dat", 1.8),
            pytest.param("levels_sumb_glitch_ss.dat", 1.6,
                         marks=pytest.mark.xfail(strict=True, reason="listed miss: the 0.65 um sum pull-up at ss")),
            ("levels_sumb_glitch_extracted_tt.dat", 1.8),
            ("levels_sumb_glitch_extracted_ss.dat", 1.6)]


def recorded_glitch(tmp_path, name, vdd, output, carry, clkb="v(clkb_adder)"):
    """Peak of a recorded sum stage over the whole window, and after its K_N has settled."""
    recorded = tmp_path / name
    recorded.write_text((CASES / name).read_text().split("\n", 1)[1])
    data = waves.read_table(recorded)
    time = data["time"]
    fall, _ = benchpost.evaluate_phases(time, data["v(clk)"], vdd)[0]
    window_end = waves.crossing(time, data[clkb], vdd / 2, "rise", after=fall)
    whole = waves.maximum(time, data[output], fall, window_end)
    settled = benchpost.contended_low(data, output, ["v(one)", carry], clkb, vdd)
    return whole, settled


@pytest.mark.parametrize("name, vdd", GLITCHES)
def test_recorded_sum_glitch_fails_only_over_the_whole_window(tmp_path, name, vdd):
    whole, settled = recorded_glitch(tmp_path, name, vdd, "v(sum_glitch)", "v(carry_high)")
    assert whole > 0.3
    assert settled <= 0.3


# The sum stage of ocftl_ha_1 in the levels bench on the schematic, read at
# its label. Its K_N comes from a carry stage with 0.42 um pull-ups, and SUM_N
# rises past 1.2 V before K_N turns its branch on.
@pytest.mark.parametrize("name, vdd", [("levels_ha_glitch_tt.dat", 1.8), ("levels_ha_glitch_ss.dat", 1.6)])
def test_recorded_half_adder_glitch_fails_only_over_the_whole_window(tmp_path, name, vdd):
    whole, settled = recorded_glitch(tmp_path, name, vdd, "v(xha_glitch.sum_n)", "v(xha_glitch.k_n)", "v(clkb_adder2)")
    assert whole > 1.2
    assert settled <= 0.3


# ===========================================================================
# contention and window
# ===========================================================================
# CLKB and supply meter of each contended cell, and the figure it gives
METERS = {
    "inv_1": ("v(clkb)", "i(vdut_inv_1)", "inv_1"),
    "carryb_1": ("v(clkb_carryb)", "i(vdut_carryb_1)", "carryb_1"),
    "sumb_1": ("v(clkb_sumb)", "i(vdut_sumb_1)", "sumb_1"),
    "fa_1": ("v(clkb_fa)", "i(vdut_fa_1)", "fa_1"),
    "fa_2": ("v(clkb_fa2)", "i(vdut_fa_2)", "fa_2"),
    "ha_1_carry": ("v(clkb_ha_carry)", "i(vdut_ha_1_carry)", "ha_1"),
    "ha_1_sum": ("v(clkb_ha_sum)", "i(vdut_ha_1_sum)", "ha_1"),
}


def after_window(amps, at=2.45):
    """50 uA through the window, then amps from just before 0.5 ns after CLKB."""
    return [(0, 50e-6), (at - 0.05, 50e-6), (at, amps), (7, amps)]


SETTLING = after_window(0.3e-6)


def contention_table(**currents):
    named = {"v(clk)": CLK}
    for meter, (clkb, supply, _) in METERS.items():
        named[clkb] = CLKB
        named[supply] = currents.get(meter, SETTLING)
    return table(**named)


@pytest.mark.parametrize("meter", METERS)
def test_contention_reads_half_a_nanosecond_after_clkb(meter):
    figure = f"late_ua_{METERS[meter][2]}"
    quiet = {other: after_window(0.1e-6) for other in METERS if other != meter}
    figures = benchpost.contention(contention_table(**quiet), VDD)
    assert figures[figure] == pytest.approx(0.3, abs=0.01)
    figures = benchpost.contention(contention_table(**quiet, **{meter: after_window(0.3e-6, at=2.65)}), VDD)
    assert figures[figure] == pytest.approx(50, abs=0.1)
    figures = benchpost.contention(contention_table(**quiet, **{meter: after_window(-0.2e-6)}), VDD)
    assert figures[figure] == pytest.approx(0.2, abs=0.01)


@pytest.mark.parametrize("meter", ["fa_2", "ha_1_carry", "ha_1_sum"])
@pytest.mark.parametrize("amps", [0.99e-6, 1.01e-6])
def test_contention_either_side_of_the_row(meter, amps):
    # 1 uA is the rows' limit, and the figure comes through unrounded
    figures = benchpost.contention(contention_table(**{meter: after_window(amps)}), VDD)
    assert figures[f"late_ua_{METERS[meter][2]}"] == pytest.approx(amps * 1e6, abs=0.001)


@pytest.mark.parametrize("carry, total, larger", [
    (0.4e-6, 0.7e-6, 0.7), (0.7e-6, 0.4e-6, 0.7),
    (-0.9e-6, 0.7e-6, 0.9), (0.7e-6, -0.9e-6, 0.9),
])
def test_contention_of_the_half_adder_is_the_larger_state_in_both_orders(carry, total, larger):
    figures = benchpost.contention(contention_table(ha_1_carry=after_window(carry), ha_1_sum=after_window(total)), VDD)
    assert figures["late_ua_ha_1"] == pytest.approx(larger, abs=0.01)
    assert "late_ua_ha_1_carry" not in figures and "late_ua_ha_1_sum" not in figures


@pytest.mark.parametrize("meter", ["fa_1", "fa_2", "ha_1_sum"])
def test_contention_reads_each_cell_after_its_own_clkb(meter):
    clkb, _, figure = METERS[meter]
    data = contention_table(**{meter: after_window(0.3e-6, at=3.0)})
    data[clkb] = wave([(0, 0), (2.5, 0), (2.55, VDD), (3.05, VDD), (3.1, 0), (7, 0)])[1]
    figures = benchpost.contention(data, VDD)
    assert figures[f"late_ua_{figure}"] == pytest.approx(0.3, abs=0.01)
    assert figures["late_ua_carryb_1"] == pytest.approx(0.3, abs=0.01)


@pytest.mark.parametrize("name", ["i(vdut_sumb_1)", "i(vdut_fa_2)", "i(vdut_ha_1_carry)", "i(vdut_ha_1_sum)",
                                  "v(clkb_ha_sum)"])
def test_contention_needs_every_supply_and_clkb(name):
    data = contention_table()
    del data[name]
    with pytest.raises(MeasureError):
        benchpost.contention(data, VDD)


LONG_CLK = [(0, VDD), (1.0, VDD), (1.05, 0), (4.0, 0), (4.05, VDD), (6.5, VDD), (6.55, 0), (7, 0)]
LONG_CLKB = [(0, 0), (2.0, 0), (2.05, VDD), (4.05, VDD), (4.1, 0), (7, 0)]


def rise_at(middle):
    return [(0, 0), (middle - 0.4, 0), (middle + 0.4, VDD), (7, VDD)]


def window_table(long_clkb=LONG_CLKB, short_clkb=CLKB, slowest="v(ycq)"):
    # every C-Q rise crosses vdd/2 at 1.3 ns, the slowest one at 1.425 ns
    rises = {name: rise_at(1.3) for name in benchpost.CLOCK_TO_OUTPUT}
    rises[slowest] = rise_at(1.425)
    return table(**{"v(clk)": LONG_CLK, "v(clkb)": long_clkb,
                    "v(clk_short)": CLK, "v(clkb_short)": short_clkb, **rises})


def test_window_figures():
    figures = benchpost.window(window_table(), VDD)
    assert figures["window_ps"] == pytest.approx(1000, abs=1)
    assert figures["cq_ps"] == pytest.approx(400, abs=1)
    assert figures["margin_pct"] == pytest.approx(150, abs=0.5)
    assert figures["short_window_pct"] == pytest.approx(100, abs=0.2)
    assert figures["overlap_ps"] == pytest.approx(50, abs=1)


@pytest.mark.parametrize("slowest", ["v(ycq)", "v(ycq_sumb)", "v(xcq_fa.sum_n)", "v(xcq_fa2.cout_n)",
                                     "v(xcq_fa2.sum_n)", "v(xcq_ha.k_n)", "v(xcq_ha.sum_n)"])
def test_window_takes_the_slowest_rise(slowest):
    assert benchpost.window(window_table(slowest=slowest), VDD)["cq_ps"] == pytest.approx(400, abs=1)


@pytest.mark.parametrize("name", ["v(ycq_carryb)", "v(xcq_fa2.sum_n)", "v(xcq_ha.k_n)"])
def test_window_needs_every_rise(name):
    data = window_table()
    del data[name]
    with pytest.raises(MeasureError):
        benchpost.window(data, VDD)


def test_window_short_phase_and_overlap():
    slow_fall = [(0, 0), (2.0, 0), (2.05, VDD), (4.05, VDD), (4.3, VDD), (4.35, 0), (7, 0)]
    late_rise = [(0, 0), (2.0, 0), (2.05, VDD), (3.05, VDD), (3.1, 0), (4.5, 0), (4.55, VDD),
                 (6.05, VDD), (6.1, 0), (7, 0)]
    figures = benchpost.window(window_table(slow_fall, late_rise), VDD)
    assert figures["overlap_ps"] == pytest.approx(300, abs=2)
    assert figures["short_window_pct"] == pytest.approx(50, abs=0.5)


def test_window_needs_the_end_of_reset():
    data = window_table()
    data["v(clk)"] = wave([(0, VDD), (1.0, VDD), (1.05, 0), (4.0, 0), (4.05, VDD), (7, VDD)])[1]
    with pytest.raises(MeasureError):
        benchpost.window(data, VDD)


def test_window_needs_the_short_clock():
    data = window_table()
    del data["v(clkb_short)"]
    with pytest.raises(MeasureError):
        benchpost.window(data, VDD)


# ===========================================================================
# rca16
# ===========================================================================
# Three evaluates: the deck's first one sets the adder up, and two adds follow.
# CLK falls at 1, 4 and 7 ns and rises at 3, 6 and 9 ns; CLKB rises 1 ns
# after each fall.
ADDER_END = 10 * NS
ADDER_CLK = [(0, VDD), (1.0, VDD), (1.05, 0), (3.0, 0), (3.05, VDD), (4.0, VDD), (4.05, 0),
             (6.0, 0), (6.05, VDD), (7.0, VDD), (7.05, 0), (9.0, 0), (9.05, VDD), (10, VDD)]
ADDER_CLKB = [(0, 0), (2.0, 0), (2.05, VDD), (3.05, VDD), (3.1, 0), (5.0, 0), (5.05, VDD),
              (6.05, VDD), (6.1, 0), (8.0, 0), (8.05, VDD), (9.05, VDD), (9.1, 0), (10, 0)]
PROPAGATE = [(0xFFFF, 0x0000, 0), (0x0000, 0xFFFF, 1)]
FC = 1e-15


def pulses(starts, charges, width=0.03):
    """Trapezoids of current (ns, A) starting at each time with each charge,
    10 ps ramps and a flat top, so that sampling at 10 ps keeps the charge."""
    points = [(0, 0)]
    for start, amount in zip(starts, charges):
        level = amount / (width * NS)
        points += [(start, 0), (start + 0.01, level), (start + 0.01 + width - 0.01, level),
                   (start + width + 0.01, 0)]
    return points + [(10, 0)]


def adder_table(vectors=PROPAGATE, outputs=None, warm=(0, 0, 0), cells=(100 * FC, 200 * FC),
                driver=(50 * FC, 50 * FC), into_cells=(20 * FC, 20 * FC), into_driver=(5 * FC, 5 * FC)):
    """The warm-up evaluate and two adds with ideal levels. Each add draws its
    charge from VADD in its window and its driver charge from VPWR just after
    the CLK rise before its reset; the CLK source charges the adder's and the
    driver's CLK pins in each rise and takes the same charge back in each fall."""
    outputs = outputs or {}
    applied = [warm] + list(vectors)
    named = {"v(clk)": ADDER_CLK, "v(clkb)": ADDER_CLKB}

    def held(name, levels):
        named[name] = [(0, levels[0] * VDD), (3.5, levels[0] * VDD), (3.55, levels[1] * VDD),
                       (6.5, levels[1] * VDD), (6.55, levels[2] * VDD), (10, levels[2] * VDD)]

    held("v(c0)", [carry for _, _, carry in applied])
    for bit in range(16):
        inverted = bit % 2
        suffix = "_n" if inverted else ""
        held(f"v(a{bit}{suffix})", [((first >> bit) & 1) ^ inverted for first, _, _ in applied])
        held(f"v(b{bit}{suffix})", [((second >> bit) & 1) ^ inverted for _, second, _ in applied])

    for bit in range(16):
        inverted = 1 - bit % 2
        sums, carries = [], []
        for first, second, carry in applied:
            mask = (1 << (bit + 1)) - 1
            sums.append((((first + second + carry) >> bit) & 1) ^ inverted)
            carries.append((((first & mask) + (second & mask) + carry) >> (bit + 1)) ^ inverted)
        for name, levels in ((f"v(s{bit}_n)" if inverted else f"v(s{bit})", sums),
                             (f"v(c{bit + 1}_n)" if inverted else f"v(c{bit + 1})", carries)):
            warm_level, first, second = outputs.get(name, [level * VDD for level in levels])
            named[name] = [(0, 0), (1.5, warm_level), (3.5, warm_level), (3.6, 0), (4.5, first),
                           (6.5, first), (6.6, 0), (7.5, second), (9.5, second), (9.6, 0), (10, 0)]

    # ngspice counts a supply's delivered current as negative; the warm-up
    # draws 1 pC from each supply, which no add may count
    named["i(vadd)"] = [(time, -value) for time, value in pulses([1.5, 4.5, 7.5], [1000 * FC, *cells])]
    named["i(vpwr)"] = [(time, -value) for time, value in pulses([1.1, 3.1, 6.1], [1000 * FC, *driver])]
    # the third rise (9 ns) has no evaluate after it; the falls give the charge back
    rises = [3.0, 6.0, 9.0]
    falls = [1.0, 4.0, 7.0]
    total = [cell + drive for cell, drive in zip(into_cells, into_driver)]
    cell_points = pulses(rises, [*into_cells, into_cells[-1]])
    back = pulses(falls, [into_cells[-1], *into_cells])
    named["i(vclka)"] = add_waves(cell_points, [(time, -value) for time, value in back])
    source = pulses(rises, [*total, total[-1]])
    source_back = pulses(falls, [total[-1], *total])
    named["i(vclk)"] = add_waves([(time, -value) for time, value in source], source_back)
    result = {"time": wave(ADDER_CLK, ADDER_END)[0]}
    for name, points in named.items():
        result[name] = wave(points, ADDER_END)[1]
    return result


def add_waves(first, second):
    """Sum of two corner lists, on the union of their corners."""
    times = sorted({time for time, _ in first} | {time for time, _ in second})

    def at(points, moment):
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= moment <= t1:
                return v0 + (v1 - v0) * (moment - t0) / (t1 - t0) if t1 > t0 else v1
        return 0.0
    return [(moment, at(first, moment) + at(second, moment)) for moment in times]


def adds(data, vdd):
    return benchpost.rca16(data, vdd, adds=2)


def test_rca16_all_right():
    figures = adds(adder_table(), VDD)
    assert figures["errors"] == 0
    assert figures["energy_cells_fj"] == pytest.approx(1.8 * 150, rel=0.01)
    assert figures["energy_cells_worst_fj"] == pytest.approx(1.8 * 200, rel=0.01)
    assert figures["energy_driver_fj"] == pytest.approx(1.8 * 50, rel=0.01)
    assert figures["energy_clk_cells_fj"] == pytest.approx(1.8 * 20, rel=0.01)
    assert figures["energy_clk_driver_fj"] == pytest.approx(1.8 * 5, rel=0.01)
    assert figures["energy_fj"] == pytest.approx(1.8 * (150 + 50 + 25), rel=0.01)
    assert figures["energy_worst_fj"] == pytest.approx(1.8 * (200 + 50 + 25), rel=0.01)
    assert figures["window_ps"] == pytest.approx(1000, abs=1)


def test_rca16_clock_energy_of_a_capacitor_by_hand():
    # 10 fF on an ideal CLK: C dV/dt on each edge, out on the rise and back on
    # the fall; a CMOS driver draws C vdd^2 = 32.4 fJ from its supply each cycle
    time, clk = wave(ADDER_CLK, ADDER_END)
    slope = [0.0] + [(b - a) / (t1 - t0) for a, b, t0, t1 in zip(clk, clk[1:], time, time[1:])]
    current = [10e-15 * value for value in slope]
    energies = benchpost.clock_energy(time, clk, current, VDD, delivered=1)
    assert len(energies) == 2
    for energy in energies:
        assert energy == pytest.approx(10e-15 * VDD ** 2, rel=0.02)
    # a source's delivered current has the other sign, and a meter read the wrong way round fails
    assert benchpost.clock_energy(time, clk, [-value for value in current], VDD, delivered=-1) == \
        pytest.approx(energies)
    with pytest.raises(MeasureError):
        benchpost.clock_energy(time, clk, current, VDD, delivered=-1)


def test_rca16_leaves_the_first_evaluate_out():
    # 1 pC from each supply and wrong outputs in the first evaluate count nowhere
    figures = adds(adder_table(outputs={"v(s3)": (VDD, VDD, 0)}), VDD)
    assert figures["errors"] == 0
    assert figures["energy_cells_fj"] == pytest.approx(1.8 * 150, rel=0.01)
    assert figures["energy_driver_fj"] == pytest.approx(1.8 * 50, rel=0.01)


def test_rca16_least_window_in_both_orders():
    for late in ([(0, 0), (2.0, 0), (2.05, VDD), (3.05, VDD), (3.1, 0), (5.5, 0), (5.55, VDD), (6.05, VDD),
                  (6.1, 0), (8.0, 0), (8.05, VDD), (9.05, VDD), (9.1, 0), (10, 0)],
                 [(0, 0), (2.0, 0), (2.05, VDD), (3.05, VDD), (3.1, 0), (5.0, 0), (5.05, VDD), (6.05, VDD),
                  (6.1, 0), (8.5, 0), (8.55, VDD), (9.05, VDD), (9.1, 0), (10, 0)]):
        data = adder_table()
        data["v(clkb)"] = wave(late, ADDER_END)[1]
        assert adds(data, VDD)["window_ps"] == pytest.approx(1000, abs=1)
    # the first evaluate's window is not an add's
    data = adder_table()
    data["v(clkb)"] = wave([(0, 0), (1.5, 0), (1.55, VDD), *ADDER_CLKB[3:]], ADDER_END)[1]
    assert adds(data, VDD)["window_ps"] == pytest.approx(1000, abs=1)


def test_rca16_settle_by_hand():
    # every output that moves ramps from 0 at 3.6 ns to its level at 4.5 ns,
    # through vdd/2 at 4.05 ns, and CLK passes vdd/2 at 4.025 ns
    assert adds(adder_table(), VDD)["settle_ps"] == pytest.approx(25, abs=2)


def late_sum(data, rise_ns, add):
    """s3 rises through vdd/2 at rise_ns in the given add and stays low in the other."""
    start = 4.0 if add == 0 else 7.0
    points = [(0, 0), (start, 0), (rise_ns - 0.05, 0), (rise_ns + 0.05, VDD), (start + 2.4, VDD),
              (start + 2.5, 0), (10, 0)]
    data["v(s3)"] = wave(points, ADDER_END)[1]
    return data


def test_rca16_settle_is_the_latest_add_in_both_orders():
    first = late_sum(adder_table(), 4.8, add=0)
    assert adds(first, VDD)["settle_ps"] == pytest.approx(775, abs=2)
    second = late_sum(adder_table(), 7.3, add=1)
    assert adds(second, VDD)["settle_ps"] == pytest.approx(275, abs=2)
    # a sum of the first add rising late while one of the second rises later
    both = late_sum(adder_table(), 4.3, add=0)
    both["v(s5)"] = wave([(0, 0), (7.5, 0), (7.6, VDD), (9.4, VDD), (9.5, 0), (10, 0)], ADDER_END)[1]
    assert adds(both, VDD)["settle_ps"] == pytest.approx(525, abs=2)


def test_rca16_settle_takes_the_fall_after_a_glitch():
    # an even sum that pre-evaluates high and falls back at 4.6 ns, past vdd/2 at 4.6
    data = adder_table()
    data["v(s2_n)"] = wave([(0, 0), (4.05, 0), (4.25, VDD), (4.55, VDD), (4.65, 0), (10, 0)], ADDER_END)[1]
    assert adds(data, VDD)["settle_ps"] == pytest.approx(575, abs=2)


def test_rca16_settle_leaves_the_reset_out():
    # the outputs fall at 6.5 to 6.6 ns, after the CLK rise at 6 ns
    figures = adds(adder_table(), VDD)
    assert figures["settle_ps"] < 100


def test_rca16_needs_every_add_and_the_first_evaluate():
    with pytest.raises(MeasureError):
        benchpost.rca16(adder_table(), VDD)
    with pytest.raises(MeasureError):
        benchpost.rca16(adder_table(), VDD, adds=3)


def test_rca16_worst_add_in_both_orders():
    for cells, driver, worst_total, worst_cells in (((200 * FC, 100 * FC), (50 * FC, 50 * FC), 275, 200),
                                                     ((100 * FC, 200 * FC), (50 * FC, 50 * FC), 275, 200),
                                                     ((200 * FC, 150 * FC), (20 * FC, 100 * FC), 275, 200),
                                                     ((150 * FC, 200 * FC), (100 * FC, 20 * FC), 275, 200)):
        figures = adds(adder_table(cells=cells, driver=driver), VDD)
        assert figures["energy_worst_fj"] == pytest.approx(1.8 * worst_total, rel=0.01)
        assert figures["energy_cells_worst_fj"] == pytest.approx(1.8 * worst_cells, rel=0.01)


def test_rca16_clock_of_an_add_is_the_reset_before_it():
    # the rise at 3 ns comes before the first add, the one at 6 ns before the second
    figures = adds(adder_table(cells=(100 * FC, 100 * FC), into_cells=(20 * FC, 80 * FC),
                               into_driver=(0.5 * FC, 0.5 * FC)), VDD)
    assert figures["energy_worst_fj"] == pytest.approx(1.8 * (100 + 50 + 80.5), rel=0.01)
    assert figures["energy_clk_cells_fj"] == pytest.approx(1.8 * 50, rel=0.01)


@pytest.mark.parametrize("name, levels, errors", [
    ("v(s3)", (VDD, 0.79 * VDD, 0), 1),            # odd sum, true, just short of its high band
    ("v(s3)", (VDD, 0.81 * VDD, 0), 0),
    ("v(s2_n)", (VDD, 0.21 * VDD, VDD), 1),        # even sum, inverted, just above its low band
    ("v(s2_n)", (VDD, 0.19 * VDD, VDD), 0),
    ("v(c16)", (0, 0, 0.79 * VDD), 1),             # carry out of the last bit
    ("v(c5_n)", (0.9, 0.9, 0.9), 2),               # between the rails in both adds
])
def test_rca16_bands(name, levels, errors):
    assert adds(adder_table(outputs={name: levels}), VDD)["errors"] == errors


def test_rca16_counts_every_wrong_bit():
    data = adder_table()
    mirrored = adder_table(vectors=PROPAGATE[::-1])
    for name in data:
        if name.startswith(("v(s", "v(c")) and name not in ("v(c0)", "v(clk)", "v(clkb)"):
            data[name] = mirrored[name]
    # every sum and every carry of both adds
    assert adds(data, VDD)["errors"] == 64


def test_rca16_needs_both_full_propagates():
    with pytest.raises(MeasureError):
        adds(adder_table(vectors=[(0xFFFF, 0x0000, 0), (0x0000, 0xFFFF, 0)], warm=(0xFFFF, 0, 1)), VDD)


def test_rca16_refuses_operand_between_rails():
    data = adder_table()
    data["v(a5_n)"] = wave([(0, 0.9), (10, 0.9)], ADDER_END)[1]
    with pytest.raises(MeasureError):
        adds(data, VDD)


@pytest.mark.parametrize("name", ["v(s15)", "i(vadd)", "i(vpwr)", "i(vclka)", "i(vclk)"])
def test_rca16_refuses_a_missing_column(name):
    data = adder_table()
    del data[name]
    with pytest.raises(MeasureError):
        adds(data, VDD)


def test_rca16_refuses_returned_energy():
    with pytest.raises(MeasureError):
        adds(adder_table(cells=(100 * FC, -100 * FC)), VDD)
    with pytest.raises(MeasureError):
        adds(adder_table(driver=(50 * FC, -50 * FC)), VDD)
    with pytest.raises(MeasureError):
        adds(adder_table(into_cells=(20 * FC, -20 * FC)), VDD)



def test_main_refuses_missing_and_garbled(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert benchpost.main(["benchpost.py", "window"]) == 1
    (tmp_path / "window.dat").write_text("time v(clk)\n0 1.8\n1e-9 zz\n")
    assert benchpost.main(["benchpost.py", "window"]) == 1
    assert benchpost.main(["benchpost.py", "nokit"]) == 2
    monkeypatch.delenv("SIGNOFF_VDD")
    assert benchpost.main(["benchpost.py", "window"]) == 1


def write_table(path, data, garbled=None):
    """An ngspice wrdata file of a table, with one sample of a column made unreadable if asked."""
    names = list(data)
    rows = [" ".join(names)]
    for index in range(len(data["time"])):
        fields = [f"{data[name][index]:.6e}" for name in names]
        if garbled and index == len(data["time"]) // 2:
            fields[names.index(garbled)] = "1.2e-6x"
        rows.append(" ".join(fields))
    path.write_text("\n".join(rows) + "\n")


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write_table(tmp_path / "window.dat", window_table())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert benchpost.main(["benchpost.py", "window"]) == 0
    printed = capsys.readouterr().out
    assert "margin_pct = 150" in printed


@pytest.mark.parametrize("bench, column, figure", [
    ("levels", "v(xha_glitch.k_n)", "vol_mv_ha_1 = 100"),
    ("levels", "v(xfa2_sum.sum_n)", "swing_pct_fa_2 = 100"),
    ("contention", "i(vdut_ha_1_sum)", "late_ua_ha_1 = 0.3"),
    ("contention", "i(vdut_fa_2)", "late_ua_fa_2 = 0.3"),
])
def test_main_reads_the_new_cells_and_refuses_a_garbled_column(tmp_path, monkeypatch, capsys, bench, column, figure):
    data = levels_table([(0, 0), (7, 0)]) if bench == "levels" else contention_table()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    write_table(tmp_path / f"{bench}.dat", data)
    assert benchpost.main(["benchpost.py", bench]) == 0
    assert figure in capsys.readouterr().out
    write_table(tmp_path / f"{bench}.dat", data, garbled=column)
    assert benchpost.main(["benchpost.py", bench]) == 1
    assert "not a number" in capsys.readouterr().err
