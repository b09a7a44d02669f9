#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# benchpost.py  figures of the sign-off benches from their waveforms
# ---------------------------------------------------------------------------
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from ocftl import waves                                   # noqa: E402
from ocftl.waves import MeasureError, column, crossing    # noqa: E402

SETTLED = 0.1          # a waveform within this share of the supply of a rail has settled
STAGES = 20
HOLD = 0.5e-9          # the hold phase is judged from this long after CLKB rises


# ===========================================================================
# Clock phases
# ===========================================================================
def evaluate_phases(time, clk, vdd):
    """(fall, rise) times through vdd/2 of every complete low phase of CLK."""
    phases = []
    start = time[0]
    while True:
        try:
            fall = crossing(time, clk, vdd / 2, "fall", after=start)
            rise = crossing(time, clk, vdd / 2, "rise", after=fall)
        except MeasureError:
            return phases
        phases.append((fall, rise))
        start = rise


def settled(time, values, vdd, before):
    """Last time before `before` at which values came within SETTLED * vdd of their final rail."""
    final = waves.value_at(time, values, before)
    rail = vdd if final > vdd / 2 else 0.0
    band = SETTLED * vdd
    if abs(final - rail) > band:
        raise MeasureError(f"input at {final:.3f} V is at no rail at {before:g}")
    last = time[0]
    for index in range(1, len(time)):
        if time[index] > before:
            break
        if abs(values[index - 1] - rail) > band >= abs(values[index] - rail):
            edge = "rise" if rail else "fall"
            last = crossing(time, values, rail + (-band if rail else band), edge, after=time[index - 1])
    return last


def reset_starts(time, clk, vdd, rise):
    return crossing(time, clk, SETTLED * vdd, "rise", after=rise - 1e-9)


def require_phases(phases, count, bench):
    if len(phases) < count:
        raise MeasureError(f"{bench}: {len(phases)} evaluate phases, need {count}")


# ===========================================================================
# Benches
# ===========================================================================
def chain20(table, vdd):
    time, clk = column(table, "time"), column(table, "v(clk)")
    phases = evaluate_phases(time, clk, vdd)
    require_phases(phases, 2, "chain20")

    wrong = {stage: 0 for stage in range(1, STAGES + 1)}
    margin = float("inf")
    inputs = set()
    for _, rise in phases:
        at = reset_starts(time, clk, vdd, rise)
        level = waves.value_at(time, column(table, "v(n0)"), at)
        if not waves.wrong_level(level, 0, vdd):
            value = 0
        elif not waves.wrong_level(level, 1, vdd):
            value = 1
        else:
            raise MeasureError(f"chain20: input at {level:.3f} V is at no rail")
        inputs.add(value)
        for stage in range(1, STAGES + 1):
            expected = value ^ (stage % 2)
            output = waves.value_at(time, column(table, f"v(n{stage})"), at)
            wrong[stage] += waves.wrong_level(output, expected, vdd)
            margin = min(margin, waves.band_margin(output, expected, vdd))
    if inputs != {0, 1}:
        raise MeasureError(f"chain20: inputs {sorted(inputs)} seen, need 0 and 1")

    return {
        "even_errors": sum(count for stage, count in wrong.items() if stage % 2 == 0),
        "stage_errors": sum(wrong.values()),
        "level_margin_mv": margin * 1e3,
    }


def levels(table, vdd):
    time, clk = column(table, "time"), column(table, "v(clk)")
    clkb = column(table, "v(clkb)")
    phases = evaluate_phases(time, clk, vdd)
    require_phases(phases, 1, "levels")
    fall, rise = phases[0]
    window_end = crossing(time, clkb, vdd / 2, "rise", after=fall)
    reset = reset_starts(time, clk, vdd, rise)

    # VOL counts only once the last input of the contended stage has settled
    start = max(settled(time, column(table, name), vdd, window_end) for name in ("v(clk)", "v(a_low)"))
    vol = waves.maximum(time, column(table, "v(y_low)"), start, window_end)

    # the evaluated highs are judged through the hold phase, until reset
    hold = window_end + HOLD
    swing = waves.minimum(time, column(table, "v(y_high)"), hold, reset)
    clkb_swing = waves.minimum(time, clkb, hold, reset)

    return {
        "vol_mv_inv_1": vol * 1e3,
        "swing_pct_inv_1": swing / vdd * 100,
        "swing_pct_clkinv_2": clkb_swing / vdd * 100,
    }


def contention(table, vdd):
    time, clk = column(table, "time"), column(table, "v(clk)")
    phases = evaluate_phases(time, clk, vdd)
    require_phases(phases, 1, "contention")
    fall, _ = phases[0]
    window_end = crossing(time, column(table, "v(clkb)"), vdd / 2, "rise", after=fall)
    current = waves.value_at(time, column(table, "i(vdut)"), window_end + HOLD)
    # the magnitude, since a stage still settling may return charge to its supply
    return {"late_ua_inv_1": abs(current) * 1e6}


def window(table, vdd):
    time, clk, clkb = column(table, "time"), column(table, "v(clk)"), column(table, "v(clkb)")
    phases = evaluate_phases(time, clk, vdd)
    require_phases(phases, 1, "window")
    fall, rise = phases[0]

    length = crossing(time, clkb, vdd / 2, "rise", after=fall) - fall
    clock_to_output = crossing(time, column(table, "v(ycq)"), vdd / 2, "rise", after=fall) - fall
    # CLK falls again at the end of the run, leaving that evaluate incomplete
    reset_end = crossing(time, clk, vdd / 2, "fall", after=rise)
    overlap = waves.both_above(time, clk, clkb, vdd / 2, rise, reset_end)

    # the same driver on a clock whose later resets are the shortest allowed
    short_clk, short_clkb = column(table, "v(clk_short)"), column(table, "v(clkb_short)")
    first = crossing(time, short_clk, vdd / 2, "fall")
    second = crossing(time, short_clk, vdd / 2, "fall", after=crossing(time, short_clk, vdd / 2, "rise", after=first))
    windows = [crossing(time, short_clkb, vdd / 2, "rise", after=moment) - moment for moment in (first, second)]

    return {
        "window_ps": length * 1e12,
        "cq_ps": clock_to_output * 1e12,
        "margin_pct": waves.margin_pct(length, clock_to_output),
        "overlap_ps": overlap * 1e12,
        "short_window_pct": windows[1] / windows[0] * 100,
    }


BENCHES = {"chain20": chain20, "levels": levels, "contention": contention, "window": window}


# ===========================================================================
# Command line
# ===========================================================================
def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: benchpost.py {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    bench = argv[1]
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        figures = BENCHES[bench](waves.read_table(folder / f"{bench}.dat"), vdd)
    except (KeyError, ValueError, MeasureError) as error:
        print(f"benchpost {bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
