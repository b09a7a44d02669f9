# ---------------------------------------------------------------------------
# datasheet.py  cell datasheets from the Liberty and the bench runs
# ---------------------------------------------------------------------------
import argparse
import csv
import datetime
import json
import pathlib
import sys

if __package__ in (None, ""):
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
    __package__ = "ocftl"

from ocftl import cells as library
from ocftl import tables
from ocftl.tables import TableError

ROOT = pathlib.Path(__file__).resolve().parents[2]
SITE_UM = library.SITE_UM
HEIGHT_UM = library.HEIGHT_UM
POINT = (2, 3)          # slew and load index of the timing and energy tables


class DatasheetError(Exception):
    pass


DESCRIPTIONS = {
    "ocftl_inv_1": "ocftl_inv_1 is one EE-FTL stage with a pull-down of one nfet. While CLK is low it gives Y = !A, "
                   "and while CLK is high (reset) it holds Y at 0. CLKB must come from the library's window driver.",
    "ocftl_carryb_1": "ocftl_carryb_1 is one EE-FTL stage with a mirror-carry pull-down. While CLK is low it gives "
                      "COUT_N = !maj(A, B, C), and while CLK is high (reset) it holds COUT_N at 0. By the self-duality "
                      "of the majority function a chain of these stages with the operands of every other bit inverted "
                      "is a ripple carry with no inverter between bits (OCFTL adder cells: architecture, section 1.5).",
    "ocftl_sumb_1": "ocftl_sumb_1 is one EE-FTL stage that gives SUM_N = !((A|B|C)&K_N | A&B&C) while CLK is low and "
                    "0 while CLK is high. With K_N taken from the ocftl_carryb_1 stage of the same bit "
                    "(K_N = !maj(A, B, C)) this is SUM_N = !(A^B^C). SUM_N can rise early in the window and fall again "
                    "once K_N rises, so it is read only after the window.",
    "ocftl_fa_1": "ocftl_fa_1 is a full adder built from a carry stage and a sum stage, each followed by a static "
                  "inverter. While CLK is low it gives COUT = maj(A, B, CIN) and SUM = A^B^CIN, and while CLK is high "
                  "both outputs are 1. The inner stage outputs are labelled COUT_N and SUM_N. A drop-in cell for a "
                  "lone adder bit, it is slower in a ripple carry than a chain of ocftl_carryb_1 stages.",
    "ocftl_clkinv_2": "ocftl_clkinv_2 is the static inverter that drives the CLKB net of a group of EE-FTL stages. "
                      "It is fed with CLK | CLKD by the window driver, which needs CLK high for at least 0.35 ns in every "
                      "reset (doc/window_driver.md, section 3).",
    "ocftl_fa_2": "ocftl_fa_2 is the full adder of ocftl_fa_1 with output inverters of twice the drive, each of two "
                  "pfets and two nfets in parallel. While CLK is low it gives COUT = maj(A, B, CIN) and SUM = A^B^CIN, "
                  "and while CLK is high both outputs are 1. Its carry and sum stages are those of ocftl_fa_1, and "
                  "their outputs are labelled COUT_N and SUM_N.",
    "ocftl_ha_1": "ocftl_ha_1 is a half adder built from a carry stage and a sum stage, each followed by a static "
                  "inverter. The carry stage gives K_N = !(A&B) through two nfets in series, and the sum stage gives "
                  "SUM_N = !((A|B)&K_N). While CLK is low the cell gives COUT = A&B and SUM = A^B, and while CLK is "
                  "high both outputs are 1. The inner stage outputs are labelled K_N and SUM_N. A rising input that "
                  "pulls K_N low needs SUM_N to rise, so both edges of A and B have a window setup. Every CLK "
                  "edge moves COUT or SUM, so the CLK capacitance is taken with A and B high, where only SUM "
                  "moves, and CLK has no internal energy apart from the C-Q and reset arcs "
                  "(doc/characterisation.md, section 3).",
}

# Specification rows of the benches, by the cell they describe
BENCH_ROWS = {
    "ocftl_inv_1": ["vol_inv_1", "swing_inv_1", "late_current_inv_1", "window_margin",
                    "chain20_even_stages", "chain20_all_stages"],
    "ocftl_carryb_1": ["vol_carryb_1", "swing_carryb_1", "late_current_carryb_1", "rca16_function"],
    "ocftl_sumb_1": ["vol_sumb_1", "swing_sumb_1", "late_current_sumb_1", "rca16_function"],
    "ocftl_fa_1": ["vol_fa_1_carry", "vol_fa_1_sum", "swing_fa_1", "late_current_fa_1"],
    "ocftl_clkinv_2": ["swing_clkinv_2", "clock_overlap", "window_margin", "window_after_short_reset"],
    "ocftl_fa_2": ["vol_fa_2", "swing_fa_2", "late_current_fa_2"],
    "ocftl_ha_1": ["vol_ha_1", "swing_ha_1", "late_current_ha_1"],
}


def day(path):
    return datetime.datetime.fromtimestamp(pathlib.Path(path).stat().st_mtime, datetime.timezone.utc).strftime("%Y-%m-%d")


def cell_text(text):
    """An expression in a Markdown table cell, its OR bars escaped."""
    return text.replace("|", "\\|")


def number(value, digits=3):
    return f"{value:.{digits}g}" if abs(value) < 1000 else f"{value:.0f}"


# ===========================================================================
# Inputs
# ===========================================================================
def load(root, corners):
    found = {}
    for corner in corners:
        liberty_path = root / "lib" / f"ocftl__{corner}.lib"
        results_path = root / "build" / "char" / corner / "results.json"
        try:
            results = json.loads(results_path.read_text())
        except (OSError, ValueError) as error:
            raise DatasheetError(f"cannot read {results_path}: {error}") from error
        found[corner] = {"liberty": tables.read(liberty_path), "results": results,
                         "liberty_path": liberty_path, "results_path": results_path}
    return found


def bench_values(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    if not rows or not {"row", "where", "value", "unit"} <= set(rows[0]):
        raise DatasheetError(f"{path}: not signoff's spec values table")
    values = {}
    for row in rows:
        try:
            values[row["row"], row["where"]] = (float(row["value"]), row["unit"])
        except ValueError as error:
            raise DatasheetError(f"{path}: {row}: {error}") from error
    return values


# ===========================================================================
# Sections
# ===========================================================================
def sheet(name, data, corners, values, values_path):
    spec = library.cell(name)
    cells = {corner: tables.find_cell(data[corner]["liberty"], name) for corner in corners}
    results = {corner: data[corner]["results"]["cells"][name] for corner in corners}
    first = cells[corners[0]]
    area = float(first["area"])
    width = area / HEIGHT_UM
    lines = ["<!--", "-" * 75, f"{name}.md  datasheet of {name}", "-" * 75,
             "Written by python/ocftl/datasheet.py (make datasheets); do not edit.", "-->", "",
             f"# {name}", "", "## 1 Function", "", DESCRIPTIONS[name] + f" The cell is {width:.2f} um wide "
             f"({round(width / SITE_UM)} sites of unithd) and {HEIGHT_UM} um high, {area:g} um2.", ""]
    if spec.kind == "eeftl":
        pins_out = " | ".join(spec.pins)
        lines += ["The outputs in each phase of the clock are listed below.", "",
                  f"| Phase | CLK | CLKB | {pins_out} |", "|---|---|---|" + "---|" * len(spec.pins),
                  "| Reset | 1 | 0 | " + " | ".join(str(out.reset) for out in spec.outputs) + " |",
                  "| Window | 0 | 0 | " + " | ".join(cell_text(out.evaluate) for out in spec.outputs) + " |",
                  "| Hold | 0 | 1 | " + " | ".join(cell_text(out.evaluate) for out in spec.outputs) + " |", "",
                  "In the window a stage whose pull-down is on holds its output at the ratioed level VOL. In the hold "
                  "phase a stage output that is low is frozen until the next reset, and one that is high can still "
                  "fall. CLK and CLKB are high together only briefly at the start of reset (doc/window_driver.md, section 2). "
                  "Every data input must be settled by the end of the "
                  "window, or move only in the direction that the hold phase allows (the window setup of section 3). "
                  "CLK must stay high for at least 0.35 ns in every reset, a limit of the window driver "
                  "(doc/window_driver.md, section 3), and for at least the reset arc of each output at its load "
                  "(longer than 0.35 ns at max_capacitance at ss).", ""]

    # Pins
    lines += ["## 2 Pins", "", "The pins are listed below with their capacitance, the larger of the rise and fall "
              "charge over swing in the states where the pin leaves the output where it is.", "",
              "| Pin | Direction | " + " | ".join(f"Capacitance {corner} (fF)" for corner in corners) + " |",
              "|---|---|" + "---|" * len(corners)]
    for pin in spec.inputs + spec.pins:
        direction = "output" if pin in spec.pins else "input"
        caps = []
        for corner in corners:
            group = tables.pins(cells[corner])[pin]
            caps.append(number(float(group["capacitance"]) * 1e3) if direction == "input" else "")
        lines.append(f"| {pin} | {direction} | " + " | ".join(caps) + " |")
    lines.append("")

    # Timing
    keys = timing_keys(spec, first)
    reference = tables.table(first, keys[0][1])
    slew, load_pf = reference.index_1[POINT[0]], reference.index_2[POINT[1]]
    lines += ["## 3 Timing", "", f"The arcs below are read from the Liberty at an input slew of {slew * 1e3:.0f} ps "
              f"and a load of {load_pf * 1e3:.2f} fF (the third slew and fourth load of the tables). Delays are 50% "
              "to 50%, slews 20% to 80%, and energies are internal energies as defined in doc/characterisation.md.", "",
              "| Arc | Edge | Condition | " + " | ".join(f"Delay {corner} (ps) | Slew {corner} (ps) | Energy {corner} (fJ)"
                                                       for corner in corners) + " |",
              "|---|---|---|" + "---|---|---|" * len(corners)]
    for label, key, edge_text, condition in keys:
        row = [label, edge_text, cell_text(condition) if condition else "any"]
        for corner in corners:
            edge = key[3].split("_")[1]
            delay = tables.table(cells[corner], key).values[POINT]
            slew_value = tables.table(cells[corner], key[:3] + (f"{edge}_transition",)).values[POINT]
            energy = tables.table(cells[corner], key[:3] + (f"{edge}_power",)).values[POINT]
            row += [f"{delay * 1e3:.1f}", f"{slew_value * 1e3:.1f}", number(energy * 1e3)]
        lines.append("| " + " | ".join(row) + " |")
    lines.append("")
    if spec.kind == "eeftl":
        at = ("with the outputs at their lightest load, since CLKB freezes the stage nodes inside the cell"
              if any(out.node for out in spec.outputs) else "at max_capacitance")
        lines += ["The window setup of each data input is listed below: the least time from the input's edge "
                  f"to the rise of CLKB, {at}, for CLKB slews of 10 ps, 122 ps and 1.5 ns and an input "
                  "slew of 122 ps. An edge that the hold phase can still take has no setup.", "",
                  "| Input | Edge | Corner | CLKB 10 ps (ps) | CLKB 122 ps (ps) | CLKB 1.5 ns (ps) |",
                  "|---|---|---|---|---|---|"]
        for pin in spec.data:
            for constraint, edge in (("rise_constraint", "rise"), ("fall_constraint", "fall")):
                for corner in corners:
                    key = (pin, "CLKB", "!CLK", constraint)
                    if key not in tables.tables(cells[corner]):
                        continue
                    setup = tables.table(cells[corner], key).values
                    middle = [f"{setup[row][1] * 1e3:.0f}" for row in range(3)]
                    lines.append(f"| {pin} | {edge} | {corner} | " + " | ".join(middle) + " |")
        lines.append("")

    # Load limit
    lines += ["## 4 Load limit", ""]
    stages = [out.pin for out in spec.outputs if spec.kind == "eeftl" and not out.reset]
    if stages:
        lines += [f"max_capacitance of a stage output keeps the window {library.WINDOW_MARGIN:g} times the C-Q rise "
                  "at the benches' 30 ps CLK slew, and every arc's output slew within 1.5 ns at every input slew up to "
                  "1.5 ns. The window is the window bench's (doc/window_driver.md, section 2). The load by C-Q slew is "
                  "the first guess of the transition check, from the C-Q slews at the 10 ps input slew alone "
                  "(doc/characterisation.md, section 4).", "",
                  "| Output | Corner | Window (ps) | Load by window (fF) | Load by C-Q slew (fF) | max_capacitance (fF) "
                  "| C-Q rise at max_capacitance (ps) | Margin (%) |", "|---|---|---|---|---|---|---|---|"]
        for output in stages:
            for corner in corners:
                limits = results[corner]["limits"][output]
                cap = results[corner]["max_capacitance"][output]
                rise = tables.table(cells[corner], (output, "CLK", "", "cell_rise")).at(library.WINDOW_CLK_SLEW_NS, cap)
                window = limits["window_ns"]
                lines.append(f"| {output} | {corner} | {window * 1e3:.0f} | {limits['load_by_window_pf'] * 1e3:.1f} | "
                             f"{limits['load_by_slew_pf'] * 1e3:.1f} | {cap * 1e3:g} | {rise * 1e3:.0f} | "
                             f"{(window - rise) / rise * 100:.1f} |")
    others = [pin for pin in spec.pins if pin not in stages]
    if others:
        lines += ["" if stages else None, "max_capacitance of " + (
                  "a static output" if spec.kind != "eeftl" else "an output behind an inverter")
                  + " keeps every arc's output slew within 1.5 ns at every input slew up to 1.5 ns.", "",
                  "| Output | Corner | max_capacitance (fF) |", "|---|---|---|"]
        lines = [line for line in lines if line is not None]
        for output in others:
            for corner in corners:
                lines.append(f"| {output} | {corner} | {results[corner]['max_capacitance'][output] * 1e3:g} |")
    lines.append("")

    # Power
    lines += ["## 5 Leakage and contention", "", "Leakage is the power from every source at the DC operating point "
              "of each resting state.", "", "| State | " + " | ".join(f"{corner} (nW)" for corner in corners) + " |",
              "|---|" + "---|" * len(corners)]
    states = sorted(tables.leakage(first))
    for state in states:
        lines.append(f"| {state} | " + " | ".join(number(tables.leakage(cells[corner])[state])
                                                   for corner in corners) + " |")
    lines.append("")
    if spec.kind == "eeftl":
        lines += ["In the window a stage whose pull-down is on draws a contention current until CLKB rises. "
                  "The power of each such state and its charge for each ns of window are listed below, at the DC "
                  "operating point with X floating. A stage in a window of a few ns draws more, because X stays near "
                  "its level after reset.", "",
                  "| State | " + " | ".join(f"{corner} (uW) | {corner} (fC per ns)" for corner in corners) + " |",
                  "|---|" + "---|---|" * len(corners)]
        for state in sorted(results[corners[0]]["contention_nw"]):
            row = [state]
            for corner in corners:
                power = results[corner]["contention_nw"][state]
                vdd = data[corner]["results"]["corner"]["vdd"]
                row += [f"{power / 1e3:.1f}", f"{power / vdd / 1e3:.1f}"]
            lines.append("| " + " | ".join(row) + " |")
        lines.append("")

    # Benches
    lines += ["## 6 Bench figures", "", f"The figures below come from the benches of the signoff run of "
              f"{day(values_path)} (build/signoff/ocftl/spec/values.csv), on the extracted cells.", "",
              "| Row | " + " | ".join(corners) + " | Unit |", "|---|" + "---|" * len(corners) + "---|"]
    for row in BENCH_ROWS[name]:
        found = [values.get((row, corner)) for corner in corners]
        if any(entry is None for entry in found):
            raise DatasheetError(f"the signoff run has no figure {row} at every corner")
        lines.append(f"| {row} | " + " | ".join(number(entry[0], 4) for entry in found) + f" | {found[0][1]} |")
    lines.append("")

    # Runs
    lines += ["## 7 Runs", "", "The Liberty figures come from the characterisation runs below, each an ngspice "
              "session on the netlist of signoff extract.", "", "| Corner | Liberty | Transients (all cells) | Time of this cell (s) | Date |",
              "|---|---|---|---|---|"]
    for corner in corners:
        result = data[corner]["results"]
        lines.append(f"| {corner} | lib/ocftl__{corner}.lib | {result['trials']} | "
                     f"{result['seconds'][name]:.0f} | {day(data[corner]['results_path'])} |")
    lines.append("")
    return "\n".join(lines)


def timing_keys(spec, cell):
    """(label, key, edge text, condition) of every delay table, in Liberty order."""
    found = []
    for (pin, related, when, kind) in tables.tables(cell):
        if kind not in ("cell_rise", "cell_fall") or pin not in spec.pins:
            continue
        edge = kind.split("_")[1]
        if related == "CLK" and spec.kind == "eeftl":
            out = spec.output(pin)
            evaluated = "fall" if out.reset else "rise"
            label = "C-Q" if edge == evaluated else "Reset"
            text = f"CLK {'falls' if edge == evaluated else 'rises'}, {pin} {edge}s"
        elif spec.kind == "eeftl":
            label = f"{related} to {pin}, " + ("window" if "CLKB" in when else "D-Q")
            text = f"{pin} {edge}s"
        else:
            label = f"{related} to {pin}"
            text = f"{pin} {edge}s"
        found.append((label, (pin, related, when, kind), text, when))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the cell datasheets.")
    parser.add_argument("--out", default="doc/datasheets")
    parser.add_argument("--values", default="build/signoff/ocftl/spec/values.csv",
                        help="signoff's table of bench figures")
    args = parser.parse_args(argv)
    corners = list(library.SIGNOFF_CORNERS)
    try:
        data = load(ROOT, corners)
        values = bench_values(args.values)
        texts = {name: sheet(name, data, corners, values, args.values) for name in library.CELLS}
    except (DatasheetError, TableError, library.CellError, KeyError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    folder = pathlib.Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        (folder / f"{name}.md").write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
