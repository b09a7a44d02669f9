# ---------------------------------------------------------------------------
# test_benchpost.py  bench figures on made-up waveforms
# ---------------------------------------------------------------------------
import pytest

from ocftl import benchpost
from ocftl.waves import MeasureError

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
# levels
# ===========================================================================
def levels_table(low, a_low=((0, VDD), (7, VDD))):
    return table(**{
        "v(clk)": CLK, "v(clkb)": CLKB, "v(a_low)": list(a_low), "v(y_low)": low,
        "v(y_high)": [(0, 0), (1.0, 0), (1.2, VDD), (2.5, VDD), (2.6, 1.6), (2.7, VDD), (3.05, VDD), (3.1, 0), (7, 0)],
    })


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
# contention and window
# ===========================================================================
def test_contention_reads_half_a_nanosecond_after_clkb():
    current = [(0, -50e-6), (2.4, -50e-6), (2.45, -0.3e-6), (7, -0.3e-6)]
    figures = benchpost.contention(table(**{"v(clk)": CLK, "v(clkb)": CLKB, "i(vdut)": current}), VDD)
    assert figures["late_ua_inv_1"] == pytest.approx(0.3, abs=0.01)
    late = [(0, -50e-6), (2.6, -50e-6), (2.65, -0.3e-6), (7, -0.3e-6)]
    figures = benchpost.contention(table(**{"v(clk)": CLK, "v(clkb)": CLKB, "i(vdut)": late}), VDD)
    assert figures["late_ua_inv_1"] == pytest.approx(50, abs=0.1)
    returning = [(0, -50e-6), (2.4, -50e-6), (2.45, 0.2e-6), (7, 0.2e-6)]
    figures = benchpost.contention(table(**{"v(clk)": CLK, "v(clkb)": CLKB, "i(vdut)": returning}), VDD)
    assert figures["late_ua_inv_1"] == pytest.approx(0.2, abs=0.01)


LONG_CLK = [(0, VDD), (1.0, VDD), (1.05, 0), (4.0, 0), (4.05, VDD), (6.5, VDD), (6.55, 0), (7, 0)]
LONG_CLKB = [(0, 0), (2.0, 0), (2.05, VDD), (4.05, VDD), (4.1, 0), (7, 0)]


def window_table(long_clkb=LONG_CLKB, short_clkb=CLKB):
    return table(**{"v(clk)": LONG_CLK, "v(clkb)": long_clkb,
                    "v(ycq)": [(0, 0), (1.025, 0), (1.825, VDD), (7, VDD)],
                    "v(clk_short)": CLK, "v(clkb_short)": short_clkb})


def test_window_figures():
    figures = benchpost.window(window_table(), VDD)
    assert figures["window_ps"] == pytest.approx(1000, abs=1)
    assert figures["cq_ps"] == pytest.approx(400, abs=1)
    assert figures["margin_pct"] == pytest.approx(150, abs=0.5)
    assert figures["short_window_pct"] == pytest.approx(100, abs=0.2)
    assert figures["overlap_ps"] == pytest.approx(50, abs=1)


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
# Command line
# ===========================================================================
def test_main_refuses_missing_and_garbled(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert benchpost.main(["benchpost.py", "window"]) == 1
    (tmp_path / "window.dat").write_text("time v(clk)\n0 1.8\n1e-9 zz\n")
    assert benchpost.main(["benchpost.py", "window"]) == 1
    assert benchpost.main(["benchpost.py", "nokit"]) == 2
    monkeypatch.delenv("SIGNOFF_VDD")
    assert benchpost.main(["benchpost.py", "window"]) == 1


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    data = window_table()
    names = list(data)
    rows = [" ".join(names)] + [" ".join(f"{data[name][index]:.6e}" for name in names)
                                for index in range(len(data["time"]))]
    (tmp_path / "window.dat").write_text("\n".join(rows) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert benchpost.main(["benchpost.py", "window"]) == 0
    printed = capsys.readouterr().out
    assert "margin_pct = 150" in printed
