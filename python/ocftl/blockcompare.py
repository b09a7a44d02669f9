# ---------------------------------------------------------------------------
# blockcompare.py  rca16_ocftl against rca16_hd, from the flows' reports
# ---------------------------------------------------------------------------
import argparse
import fnmatch
import json
import pathlib
import re
import sys

from ocftl import blockcheck, tables

BITS = 16
PERIOD_NS = 8.0
CORNERS = ("tt_025C_1v80", "ss_100C_1v60")

# The adder of each block: the EE-FTL stages, their window driver and the
# inverters of the inverted operands and sums, or the sixteen kit fa_1.
ADDER_NAMES = ("bit[0-9]*_*", "*win_*", "*_invert[0-9]*")


class CompareError(ValueError):
    pass


def liberty_areas(paths):
    """{cell: area} of Liberty files, read by the project's Liberty reader."""
    areas = {}
    for path in paths:
        for group in tables.read(path).get_groups("cell"):
            if "area" in group:
                areas[tables.text(group.args[0])] = float(group["area"])
    if not areas:
        raise CompareError("no cell areas in the Liberty files")
    return areas


def adder_area(instances, areas):
    """Area and instance count of the adder cells of a routed netlist."""
    total, count = 0.0, 0
    for name, (master, _) in instances.items():
        if any(fnmatch.fnmatchcase(name, pattern) for pattern in ADDER_NAMES):
            if master not in areas:
                raise CompareError(f"no area for {master}")
            total += areas[master]
            count += 1
    if not count:
        raise CompareError("no adder cell in the netlist")
    return total, count


def flow_metrics(path):
    """Areas and power from the flow's 6_report.json."""
    metrics = json.loads(pathlib.Path(path).read_text())
    found = {}
    for key, name in (("finish__design__instance__area__stdcell", "cell_area_um2"),
                      ("finish__design__core__area", "core_area_um2"),
                      ("finish__design__die__area", "die_area_um2"),
                      ("finish__power__total", "power_w")):
        if key not in metrics:
            raise CompareError(f"{path}: no {key}")
        found[name] = float(metrics[key])
    return found


def bench_figures(path):
    """name = value lines of a bench's post-processing."""
    figures = {}
    for line in pathlib.Path(path).read_text().splitlines():
        if not line.strip():
            continue
        match = re.match(r"^\s*(\w+)\s*=\s*(-?[\d.eE+-]+)\s*$", line)
        if not match:
            raise CompareError(f"{path}: unread line {line.strip()}")
        figures[match.group(1)] = float(match.group(2))
    for needed in ("settle_ps", "window_ps", "energy_fj", "energy_cells_fj"):
        if needed not in figures:
            raise CompareError(f"{path}: no {needed}")
    return figures


def block(folder, name, areas):
    folder = pathlib.Path(folder)
    base = folder / "results" / "sky130hd" / name / "base"
    result = flow_metrics(folder / "logs" / "sky130hd" / name / "base" / "6_report.json")
    instances = blockcheck.parse((base / "6_final.v").read_text())
    result["adder_area_um2"], result["adder_cells"] = adder_area(instances, areas)
    for corner in CORNERS:
        result[corner] = json.loads((folder / f"sta_{corner}.json").read_text())
    return result


def ratio(first, second):
    return first / second if second else float("inf")


def report(ocftl, hd, bench, run):
    lines = ["<!--",
             "Written by python/ocftl/blockcompare.py (make compare); do not edit.",
             "-->", "",
             "# rca16_ocftl against rca16_hd", "",
             f"Both blocks were placed and routed by ORFS on sky130hd in {run}. Each has 33 input and "
             "17 output sky130_fd_sc_hd__dfxtp_1 flops, an 8 ns clock high for 1 ns, 40% core utilisation "
             "and a placement density of 0.50. The areas are the flow's own (6_report.json), and the "
             "adder's area is that of its cells in 6_final.v by their Liberty areas.", "",
             "## 1 Area", "",
             "The areas of the two blocks are listed below.", "",
             "| Figure | rca16_ocftl | rca16_hd | Ratio |", "|---|---|---|---|"]
    rows = (("Adder cells, um2", "adder_area_um2", 1), ("Adder cells per bit, um2", "adder_area_um2", BITS),
            ("Standard cells of the block, um2", "cell_area_um2", 1),
            ("Standard cells per bit, um2", "cell_area_um2", BITS), ("Core, um2", "core_area_um2", 1))
    for label, key, divide in rows:
        first, second = ocftl[key] / divide, hd[key] / divide
        lines.append(f"| {label} | {first:.2f} | {second:.2f} | {ratio(first, second):.2f} |")
    lines.append(f"| Adder cells, count | {ocftl['adder_cells']} | {hd['adder_cells']} | |")

    lines += ["", "## 2 Delay", "",
              "The delays below come from OpenSTA (block/sta.tcl) on each routed netlist with its SPEF, "
              "with the Liberty of the kit and of the library at each corner. The delay of rca16_ocftl runs "
              "from the CLK fall at its first EE-FTL stage to the last sum or carry at an output flop, and "
              "that of rca16_hd from the CLK rise at its input flop. The bench figures are those of the "
              "rca16 bench on the extracted cells.", "",
              "| Figure | tt_025C_1v80 | ss_100C_1v60 |", "|---|---|---|"]

    def row(label, values, unit=""):
        lines.append(f"| {label} | {values[0]}{unit} | {values[1]}{unit} |")

    row("rca16_ocftl, STA delay to the last sum", [f"{ocftl[c]['delay_ns']:.3f}" for c in CORNERS], " ns")
    row("rca16_ocftl, rca16 bench settle time", [f"{bench[c]['settle_ps'] / 1000:.3f}" for c in CORNERS], " ns")
    row("STA delay over the bench settle time",
        [f"{ratio(ocftl[c]['delay_ns'], bench[c]['settle_ps'] / 1000):.2f}" for c in CORNERS])
    row("rca16_ocftl, STA window (CLK fall to CLKB rise at the stages)",
        [f"{ocftl[c]['window_ns']:.3f}" for c in CORNERS], " ns")
    row("rca16_ocftl, rca16 bench window", [f"{bench[c]['window_ps'] / 1000:.3f}" for c in CORNERS], " ns")
    row("rca16_ocftl, window setup slack", [f"{ocftl[c]['window_slack_ns']:.3f}" for c in CORNERS], " ns")
    row("rca16_ocftl, worst setup and hold slack",
        [f"{ocftl[c]['setup_slack_ns']:.3f} and {ocftl[c]['hold_slack_ns']:.3f}" for c in CORNERS], " ns")
    row("rca16_hd, STA delay to the last sum", [f"{hd[c]['delay_ns']:.3f}" for c in CORNERS], " ns")
    row("rca16_hd, worst setup and hold slack",
        [f"{hd[c]['setup_slack_ns']:.3f} and {hd[c]['hold_slack_ns']:.3f}" for c in CORNERS], " ns")

    tt = CORNERS[0]
    flow_fj = ocftl["power_w"] * PERIOD_NS * 1e-9 * 1e15
    lines += ["", "## 3 Energy", "",
              "The flow's report_power of each block at tt, taken over one 8 ns cycle, is listed beside the "
              "rca16 bench's energy per add. report_power covers the whole block (flops, port buffers, clock "
              "tree and adder) with the flow's default switching activity, and it leaves out the contention "
              "current of the window, which the Liberty does not state as power. The bench covers the adder "
              "cells, the window driver and the CLK source over its vector set, so the two differ in scope "
              "and activity as well as in method.", "",
              "| Figure | fJ per cycle |", "|---|---|",
              f"| rca16_ocftl, flow report_power times 8 ns | {flow_fj:.0f} |",
              f"| rca16_ocftl, rca16 bench energy per add at tt | {bench[tt]['energy_fj']:.0f} |",
              f"| rca16_ocftl, rca16 bench, adder cells only | {bench[tt]['energy_cells_fj']:.0f} |",
              f"| rca16_hd, flow report_power times 8 ns | {hd['power_w'] * PERIOD_NS * 1e-9 * 1e15:.0f} |",
              "", f"The flow's figure for rca16_ocftl is {ratio(flow_fj, bench[tt]['energy_fj']):.2f} times the "
              "bench's energy per add."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the routed rca16_ocftl with rca16_hd.")
    parser.add_argument("--blocks", required=True, help="folder of the blocks' run folders")
    parser.add_argument("--bench", required=True, help="folder of the rca16 bench, a subfolder for each corner")
    parser.add_argument("--lib", action="append", required=True, help="Liberty files for the cell areas")
    parser.add_argument("--run", required=True, help="the run that made the figures")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    if not args.run.strip():
        parser.error("--run must name the run that made the figures")
    try:
        areas = liberty_areas(args.lib)
        ocftl = block(pathlib.Path(args.blocks) / "rca16_ocftl", "rca16_ocftl", areas)
        hd = block(pathlib.Path(args.blocks) / "rca16_hd", "rca16_hd", areas)
        bench = {corner: bench_figures(pathlib.Path(args.bench) / corner / "post.log") for corner in CORNERS}
    except (OSError, ValueError, KeyError, tables.TableError) as error:
        print(f"blockcompare: {error}", file=sys.stderr)
        return 1
    text = report(ocftl, hd, bench, args.run)
    pathlib.Path(args.out).write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
