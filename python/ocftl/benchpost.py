#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# benchpost.py  figures of the sign-off benches from their waveforms
# ---------------------------------------------------------------------------
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from ocftl import waves                                   # noqa: E402
from ocftl.measure import charge, last_crossing            # noqa: E402
from ocftl.waves import MeasureError, column, crossing    # noqa: E402

SETTLED = 0.1          # a waveform within this share of the supply of a rail has settled
CLOCK_EDGE = 0.005     # CLK has left a rail once it is this share of the supply from it
STAGES = 20
HOLD = 0.5e-9          # the hold phase is judged from this long after CLKB rises
BITS = 16
ADDS = 16              # vectors of the rca16 deck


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


def last_edge(table, names, time, vdd, fall, end):
    """Last vdd/2 crossing, in either sense, of any of the named waveforms
    between a CLK fall and the start of the next reset; the fall itself if
    none moves."""
    last = fall
    for name in names:
        values = column(table, name)
        for edge in ("rise", "fall"):
            try:
                at = last_crossing(time, values, vdd / 2, edge, end)
            except MeasureError:
                continue
            if at > fall:
                last = max(last, at)
    return last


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


def chain20_routed(table, vdd):
    """chain20's figures, and the window against the chain's last stage
    edge in each evaluate: the least window, the latest last edge and the
    least margin of the window over the last edge of the same evaluate."""
    figures = chain20(table, vdd)
    time, clk, clkb = column(table, "time"), column(table, "v(clk)"), column(table, "v(clkb)")
    stages = [f"v(n{stage})" for stage in range(1, STAGES + 1)]
    windows, settles, margins = [], [], []
    for fall, rise in evaluate_phases(time, clk, vdd):
        window = crossing(time, clkb, vdd / 2, "rise", after=fall) - fall
        settle = last_edge(table, stages, time, vdd, fall, reset_starts(time, clk, vdd, rise)) - fall
        windows.append(window)
        settles.append(settle)
        margins.append(waves.margin_pct(window, settle))
    figures.update(window_ps=min(windows) * 1e12, settle_ps=max(settles) * 1e12, margin_pct=min(margins))
    return figures


# contended lows: figure, output, inputs that may still move, CLKB
LOWS = [
    ("inv_1",      "v(y_low)",             ["v(a_low)"],                          "v(clkb)"),
    ("carryb_1",   "v(carry_low)",         ["v(one)"],                            "v(clkb_adder)"),
    ("carryb_1",   "v(carry_kill)",        ["v(one)"],                            "v(clkb_adder)"),
    ("sumb_1",     "v(sum_low)",           ["v(one)", "v(carry_kill)"],           "v(clkb_adder)"),
    ("sumb_1",     "v(sum_glitch)",        ["v(one)", "v(carry_high)"],           "v(clkb_adder)"),
    ("fa_1_carry", "v(xfa_carry.cout_n)",  ["v(one)"],                            "v(clkb_adder)"),
    ("fa_1_carry", "v(xfa_sum.cout_n)",    ["v(one)"],                            "v(clkb_adder)"),
    ("fa_1_sum",   "v(xfa_sum.sum_n)",     ["v(one)", "v(xfa_sum.cout_n)"],       "v(clkb_adder)"),
    ("fa_1_sum",   "v(xfa_glitch.sum_n)",  ["v(one)", "v(xfa_glitch.cout_n)"],    "v(clkb_adder)"),
    ("fa_2",       "v(xfa2_carry.cout_n)", ["v(one)"],                            "v(clkb_adder2)"),
    ("fa_2",       "v(xfa2_sum.cout_n)",   ["v(one)"],                            "v(clkb_adder2)"),
    ("fa_2",       "v(xfa2_sum.sum_n)",    ["v(one)", "v(xfa2_sum.cout_n)"],      "v(clkb_adder2)"),
    ("fa_2",       "v(xfa2_glitch.sum_n)", ["v(one)", "v(xfa2_glitch.cout_n)"],   "v(clkb_adder2)"),
    ("ha_1",       "v(xha_carry.k_n)",     ["v(one)"],                            "v(clkb_adder2)"),
    ("ha_1",       "v(xha_glitch.sum_n)",  ["v(one)", "v(xha_glitch.k_n)"],       "v(clkb_adder2)"),
]

# evaluated highs: figure, output, CLKB
HIGHS = [
    ("inv_1",      "v(y_high)",             "v(clkb)"),
    ("clkinv_2",   "v(clkb)",               "v(clkb)"),
    ("carryb_1",   "v(carry_high)",         "v(clkb_adder)"),
    ("sumb_1",     "v(sum_high)",           "v(clkb_adder)"),
    ("fa_1",       "v(xfa_glitch.cout_n)",  "v(clkb_adder)"),
    ("fa_1",       "v(xfa_carry.sum_n)",    "v(clkb_adder)"),
    ("fa_2",       "v(xfa2_glitch.cout_n)", "v(clkb_adder2)"),
    ("fa_2",       "v(xfa2_carry.sum_n)",   "v(clkb_adder2)"),
    ("ha_1",       "v(xha_glitch.k_n)",     "v(clkb_adder2)"),
    ("ha_1",       "v(xha_carry.sum_n)",    "v(clkb_adder2)"),
]


def contended_low(table, output, inputs, clkb, vdd):
    """Highest output from the settling of the last input until CLKB rises."""
    time, clk = column(table, "time"), column(table, "v(clk)")
    phases = evaluate_phases(time, clk, vdd)
    require_phases(phases, 1, "levels")
    fall, _ = phases[0]
    window_end = crossing(time, column(table, clkb), vdd / 2, "rise", after=fall)
    start = max(settled(time, column(table, name), vdd, window_end) for name in ("v(clk)", *inputs))
    return waves.maximum(time, column(table, output), start, window_end)


def evaluated_high(table, output, clkb, vdd):
    """Lowest output through the hold phase, until reset."""
    time, clk = column(table, "time"), column(table, "v(clk)")
    phases = evaluate_phases(time, clk, vdd)
    require_phases(phases, 1, "levels")
    fall, rise = phases[0]
    window_end = crossing(time, column(table, clkb), vdd / 2, "rise", after=fall)
    return waves.minimum(time, column(table, output), window_end + HOLD, reset_starts(time, clk, vdd, rise))


def levels(table, vdd):
    lows, highs = {}, {}
    for name, output, inputs, clkb in LOWS:
        lows.setdefault(name, []).append(contended_low(table, output, inputs, clkb, vdd))
    for name, output, clkb in HIGHS:
        highs.setdefault(name, []).append(evaluated_high(table, output, clkb, vdd))

    figures = {"vol_mv_inv_1": max(lows.pop("inv_1")) * 1e3,
               "swing_pct_inv_1": min(highs.pop("inv_1")) / vdd * 100,
               "swing_pct_clkinv_2": min(highs.pop("clkinv_2")) / vdd * 100}
    figures.update({f"vol_mv_{name}": max(values) * 1e3 for name, values in lows.items()})
    figures.update({f"swing_pct_{name}": min(values) / vdd * 100 for name, values in highs.items()})
    return figures


# contended cells: figure, CLKB, supply current
CONTENDED = [
    ("inv_1",    "v(clkb)",          "i(vdut_inv_1)"),
    ("carryb_1", "v(clkb_carryb)",   "i(vdut_carryb_1)"),
    ("sumb_1",   "v(clkb_sumb)",     "i(vdut_sumb_1)"),
    ("fa_1",     "v(clkb_fa)",       "i(vdut_fa_1)"),
    ("fa_2",     "v(clkb_fa2)",      "i(vdut_fa_2)"),
    ("ha_1",     "v(clkb_ha_carry)", "i(vdut_ha_1_carry)"),
    ("ha_1",     "v(clkb_ha_sum)",   "i(vdut_ha_1_sum)"),
]


def contention(table, vdd):
    time, clk = column(table, "time"), column(table, "v(clk)")
    phases = evaluate_phases(time, clk, vdd)
    require_phases(phases, 1, "contention")
    fall, _ = phases[0]
    figures = {}
    for name, clkb, supply in CONTENDED:
        window_end = crossing(time, column(table, clkb), vdd / 2, "rise", after=fall)
        current = waves.value_at(time, column(table, supply), window_end + HOLD)
        # the magnitude, since a stage still settling may return charge to its supply
        late = abs(current) * 1e6
        # ocftl_ha_1 has a cell in each of its two contended states and takes the larger
        figures[f"late_ua_{name}"] = max(late, figures.get(f"late_ua_{name}", late))
    return figures


# C-Q rises at max_capacitance: ocftl_inv_1, the adder stages, and the inner
# nodes of ocftl_fa_1, ocftl_fa_2 and ocftl_ha_1
CLOCK_TO_OUTPUT = ["v(ycq)", "v(ycq_carryb)", "v(ycq_sumb)", "v(xcq_fa.cout_n)", "v(xcq_fa.sum_n)",
                   "v(xcq_fa2.cout_n)", "v(xcq_fa2.sum_n)", "v(xcq_ha.k_n)", "v(xcq_ha.sum_n)"]


def window(table, vdd):
    time, clk, clkb = column(table, "time"), column(table, "v(clk)"), column(table, "v(clkb)")
    phases = evaluate_phases(time, clk, vdd)
    require_phases(phases, 1, "window")
    fall, rise = phases[0]

    length = crossing(time, clkb, vdd / 2, "rise", after=fall) - fall
    clock_to_output = max(crossing(time, column(table, name), vdd / 2, "rise", after=fall) - fall
                          for name in CLOCK_TO_OUTPUT)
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


def bit_level(table, name, at, vdd):
    level = waves.value_at(column(table, "time"), column(table, name), at)
    for value in (0, 1):
        if not waves.wrong_level(level, value, vdd):
            return value
    raise MeasureError(f"{name} at {level:.3f} V is at no rail at {at:g}")


def supply_energy(time, clk, current, vdd):
    """Energy drawn from a supply in each evaluate phase's cycle, from the
    CLK rise (at vdd/2) before it to the one that ends it; the first from the
    start of the run."""
    phases = evaluate_phases(time, clk, vdd)
    starts = [time[0]] + [rise for _, rise in phases[:-1]]
    energies = []
    for start, (_, rise) in zip(starts, phases):
        # ngspice counts a supply's delivered current as negative
        energy = -vdd * charge(time, current, start, rise)
        if energy <= 0:
            raise MeasureError(f"supply energy {energy:g} J over {start:g}..{rise:g} is not positive")
        energies.append(energy)
    return energies


def mean(values):
    return sum(values) / len(values)


def clock_energy(time, clk, current, vdd, delivered):
    """Energy a CMOS clock driver would draw from its supply for each reset:
    vdd times the charge through a meter from the start of the CLK rise that
    ends one evaluate (CLK leaves CLOCK_EDGE * vdd) to the start of the fall
    that begins the next (CLK leaves (1 - CLOCK_EDGE) * vdd). While CLK is
    low its driver's pull-down holds it and takes nothing from the supply.
    delivered is +1 for a meter whose positive current flows into the load,
    -1 for a source, whose delivered current ngspice counts as negative."""
    phases = evaluate_phases(time, clk, vdd)
    energies = []
    for (fall, rise), (next_fall, _) in zip(phases, phases[1:]):
        start = last_crossing(time, clk, CLOCK_EDGE * vdd, "rise", before=rise)
        end = last_crossing(time, clk, (1 - CLOCK_EDGE) * vdd, "fall", before=next_fall)
        if not fall < start < rise < end < next_fall:
            raise MeasureError(f"CLK high phase {start:g}..{end:g} s is not between {fall:g} and {next_fall:g} s")
        energy = delivered * vdd * charge(time, current, start, end)
        if energy <= 0:
            raise MeasureError(f"clock energy {energy:g} J over {start:g}..{end:g} is not positive")
        energies.append(energy)
    return energies


def adder_outputs():
    """Sum and carry waveforms of every bit, even bits inverted."""
    names = []
    for bit in range(BITS):
        suffix = "" if bit % 2 else "_n"
        names += [f"v(s{bit}{suffix})", f"v(c{bit + 1}{suffix})"]
    return names


def rca16(table, vdd, adds=ADDS):
    """Figures of the rca16 deck. Its first evaluate only sets the adder up;
    each add after it has the whole cycle from the CLK rise before its reset
    to the CLK rise after its evaluate."""
    time, clk = column(table, "time"), column(table, "v(clk)")
    phases = evaluate_phases(time, clk, vdd)
    require_phases(phases, adds + 1, "rca16")
    measured = phases[1:adds + 1]
    clkb = column(table, "v(clkb)")
    window = min(crossing(time, clkb, vdd / 2, "rise", after=fall) - fall for fall, _ in measured)

    errors = 0
    propagating = set()
    settle = 0.0
    for fall, rise in measured:
        at = reset_starts(time, clk, vdd, rise)
        settle = max(settle, last_edge(table, adder_outputs(), time, vdd, fall, at) - fall)

        # operands, odd bits inverted at their pins
        first = second = 0
        for bit in range(BITS):
            inverted = bit % 2
            suffix = "_n" if inverted else ""
            first |= (bit_level(table, f"v(a{bit}{suffix})", at, vdd) ^ inverted) << bit
            second |= (bit_level(table, f"v(b{bit}{suffix})", at, vdd) ^ inverted) << bit
        carry_in = bit_level(table, "v(c0)", at, vdd)
        if first ^ second == (1 << BITS) - 1:
            propagating.add(carry_in)

        # even bits give SUM_N and an inverted carry, odd bits SUM and a true carry
        total = first + second + carry_in
        for bit in range(BITS):
            inverted = 1 - bit % 2
            mask = (1 << (bit + 1)) - 1
            carry = ((first & mask) + (second & mask) + carry_in) >> (bit + 1)
            outputs = [(f"v(s{bit}_n)" if inverted else f"v(s{bit})", (total >> bit) & 1),
                       (f"v(c{bit + 1}_n)" if inverted else f"v(c{bit + 1})", carry)]
            for name, value in outputs:
                level = waves.value_at(time, column(table, name), at)
                errors += waves.wrong_level(level, value ^ inverted, vdd)
    if propagating != {0, 1}:
        raise MeasureError(f"rca16: full propagate seen with carry in {sorted(propagating)}, need 0 and 1")

    # Each add: the adder's supply VADD, and its clock, which is the window
    # driver's supply VPWR and the CLK source's charge into the adder cells
    # (the meter VCLKA) and into the driver's input (VCLK less VCLKA). The
    # CLK charge of an add is that of the reset before it.
    cells = supply_energy(time, clk, column(table, "i(vadd)"), vdd)[1:adds + 1]
    driver = supply_energy(time, clk, column(table, "i(vpwr)"), vdd)[1:adds + 1]
    into_cells = clock_energy(time, clk, column(table, "i(vclka)"), vdd, delivered=1)[:adds]
    into_all = clock_energy(time, clk, column(table, "i(vclk)"), vdd, delivered=-1)[:adds]
    totals = [sum(parts) for parts in zip(cells, driver, into_all)]
    return {
        "errors": errors,
        "energy_fj": mean(totals) * 1e15,
        "energy_worst_fj": max(totals) * 1e15,
        "energy_cells_fj": mean(cells) * 1e15,
        "energy_cells_worst_fj": max(cells) * 1e15,
        "energy_driver_fj": mean(driver) * 1e15,
        "energy_clk_cells_fj": mean(into_cells) * 1e15,
        "energy_clk_driver_fj": (mean(into_all) - mean(into_cells)) * 1e15,
        "window_ps": window * 1e12,
        "settle_ps": settle * 1e12,
    }


BENCHES = {"chain20": chain20, "chain20_routed": chain20_routed, "levels": levels, "contention": contention,
           "window": window, "rca16": rca16}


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
