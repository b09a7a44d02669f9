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
SITE_UM = 0.46
HEIGHT_UM = 2.72
POINT = (2, 3)          # slew and load index of the timing and energy tables


class DatasheetError(Exception):
    pass


DESCRIPTIONS = {
    "ocftl_inv_1": "ocftl_inv_1 is one EE-FTL stage with a pull-down of one nfet. While CLK is low it gives Y = !A, "
                   "and while CLK is high (reset) it holds Y at 0. CLKB must come from the library's window driver.",
    "ocftl_clkinv_2": "ocftl_clkinv_2 is the static inverter that drives the CLKB net of a group of EE-FTL stages. "
                      "It is fed with CLK | CLKD by the window driver, which needs CLK high for at least 0.35 ns in every "
                      "reset (doc/window_driver.md, section 3).",
}

# Specification rows of the benches, by the cell they describe
BENCH_ROWS = {
    "ocftl_inv_1": ["vol_inv_1", "swing_inv_1", "late_current_inv_1", "window_margin",
                    "chain20_even_stages", "chain20_all_stages"],
    "ocftl_clkinv_2": ["swing_clkinv_2", "clock_overlap", "window_margin", "window_after_short_reset"],
}


def day(path):
    return datetime.datetime.fromtimestamp(pathlib.Path(path).stat().st_mtime, datetime.timezone.utc).strftime("%Y-%m-%d")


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
        lines += ["The output in each phase of the clock is listed below.", "",
                  f"| Phase | CLK | CLKB | {spec.output} |", "|---|---|---|---|",
                  "| Reset | 1 | 0 | 0 |",
                  f"| Window | 0 | 0 | {spec.evaluate}, a low at the ratioed level VOL |",
                  f"| Hold | 0 | 1 | {spec.evaluate}; a low output is frozen, a high one can still fall |", "",
                  "CLK and CLKB are never high together. Every data input must be settled by the end of the window "
                  "or move only upwards after it. CLK must stay high for at least 0.35 ns in every reset, a limit "
                  "of the window driver (doc/window_driver.md, section 3).", ""]

    # Pins
    lines += ["## 2 Pins", "", "The pins are listed below with their capacitance, the larger of the rise and fall "
              "charge over swing in the states where the pin leaves the output where it is.", "",
              "| Pin | Direction | " + " | ".join(f"Capacitance {corner} (fF)" for corner in corners) + " |",
              "|---|---|" + "---|" * len(corners)]
    for pin in spec.inputs + (spec.output,):
        direction = "output" if pin == spec.output else "input"
        caps = []
        for corner in corners:
            group = tables.pins(cells[corner])[pin]
            caps.append(number(float(group["capacitance"]) * 1e3) if direction == "input" else "")
        lines.append(f"| {pin} | {direction} | " + " | ".join(caps) + " |")
    lines.append("")

    # Timing
    reference = tables.table(first, timing_keys(spec)[0][1])
    slew, load_pf = reference.index_1[POINT[0]], reference.index_2[POINT[1]]
    lines += ["## 3 Timing", "", f"The arcs below are read from the Liberty at an input slew of {slew * 1e3:.0f} ps "
              f"and a load of {load_pf * 1e3:.2f} fF (the third slew and fourth load of the tables). Delays are 50% "
              "to 50%, slews 20% to 80%, and energies are internal energies as defined in doc/characterisation.md.", "",
              "| Arc | Edge | Condition | " + " | ".join(f"Delay {corner} (ps) | Slew {corner} (ps) | Energy {corner} (fJ)"
                                                       for corner in corners) + " |",
              "|---|---|---|" + "---|---|---|" * len(corners)]
    for label, key, edge_text, condition in timing_keys(spec):
        row = [label, edge_text, condition or "any"]
        for corner in corners:
            edge = key[3].split("_")[1]
            delay = tables.table(cells[corner], key).values[POINT]
            slew_value = tables.table(cells[corner], key[:3] + (f"{edge}_transition",)).values[POINT]
            energy = tables.table(cells[corner], key[:3] + (f"{edge}_power",)).values[POINT]
            row += [f"{delay * 1e3:.1f}", f"{slew_value * 1e3:.1f}", number(energy * 1e3)]
        lines.append("| " + " | ".join(row) + " |")
    lines.append("")
    if spec.kind == "eeftl":
        lines += ["The window setup of each data input is listed below: the least time from the input's fall "
                  "to the rise of CLKB, at max_capacitance, for CLKB and input slews of 10 ps, 122 ps and 1.5 ns.", "",
                  "| Input | Corner | CLKB 10 ps (ps) | CLKB 122 ps (ps) | CLKB 1.5 ns (ps) |", "|---|---|---|---|---|"]
        for pin in spec.data:
            for corner in corners:
                setup = tables.table(cells[corner], (pin, "CLKB", "!CLK", "fall_constraint")).values
                middle = [f"{setup[row][1] * 1e3:.0f}" for row in range(3)]
                lines.append(f"| {pin} (input slew 122 ps) | {corner} | " + " | ".join(middle) + " |")
        lines.append("")

    # Load limit
    lines += ["## 4 Load limit", ""]
    if spec.kind == "eeftl":
        lines += [f"max_capacitance of {spec.output} keeps the window {library.WINDOW_MARGIN:g} times the C-Q rise "
                  "at the benches' 30 ps CLK slew, and the rise slew below 1.5 ns. The window is the window bench's "
                  "(doc/window_driver.md, section 2).", "",
                  "| Corner | Window (ps) | Load by window (fF) | Load by transition (fF) | max_capacitance (fF) "
                  "| C-Q rise at max_capacitance (ps) | Margin (%) |", "|---|---|---|---|---|---|---|"]
        for corner in corners:
            limits = results[corner]["limits"]
            cap = results[corner]["max_capacitance"]
            rise = tables.table(cells[corner], ("Y", "CLK", "", "cell_rise")).at(library.WINDOW_CLK_SLEW_NS, cap)
            window = limits["window_ns"]
            lines.append(f"| {corner} | {window * 1e3:.0f} | {limits['load_by_window_pf'] * 1e3:.1f} | "
                         f"{limits['load_by_transition_pf'] * 1e3:.1f} | {cap * 1e3:g} | {rise * 1e3:.0f} | "
                         f"{(window - rise) / rise * 100:.1f} |")
    else:
        lines += ["max_capacitance keeps the output slew at the 10 ps input slew below 1.5 ns.", "",
                  "| Corner | max_capacitance (fF) |", "|---|---|"]
        for corner in corners:
            lines.append(f"| {corner} | {results[corner]['max_capacitance'] * 1e3:g} |")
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
                  "Its power and its charge for each ns of window are listed below.", "",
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
              "session on the netlist of signoff extract.", "", "| Corner | Liberty | Transients | Time (s) | Date |",
              "|---|---|---|---|---|"]
    for corner in corners:
        result = data[corner]["results"]
        lines.append(f"| {corner} | lib/ocftl__{corner}.lib | {result['trials']} | {result['seconds']:.0f} | "
                     f"{day(data[corner]['results_path'])} |")
    lines.append("")
    return "\n".join(lines)


def timing_keys(spec):
    out = spec.output
    if spec.kind != "eeftl":
        return [(f"{pin} to {out}", (out, pin, "", f"cell_{edge}"), f"{out} {edge}s", "")
                for pin in spec.data for edge in ("rise", "fall")]
    keys = [("C-Q", (out, "CLK", "", "cell_rise"), "CLK falls, Y rises", ""),
            ("Reset", (out, "CLK", "", "cell_fall"), "CLK rises, Y falls", "")]
    for pin in spec.data:
        keys += [("D-Q", (out, pin, "!CLK", "cell_fall"), f"{pin} rises, Y falls", "!CLK"),
                 (f"{pin}-fall", (out, pin, "!CLK&!CLKB", "cell_rise"), f"{pin} falls, Y rises", "!CLK&!CLKB")]
    return keys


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
