# ---------------------------------------------------------------------------
# charcompare.py  characterisation results against a reference run
# ---------------------------------------------------------------------------
import argparse
import json
import math
import pathlib
import sys

KINDS = ("delay", "slew", "constraint", "energy", "capacitance", "leakage")

# Limits of the accuracy comparison: relative, and absolute in the results'
# units (ns, pJ); an entry passes within the larger of the two. An internal
# energy is the supply energy less the settled power over the same time, so
# near zero it is a residue: the 10 ps step of the method before the budget
# scattered by up to 0.096 fJ from the 2 ps reference there, hence 0.1 fJ.
LIMITS = {
    "delay":       (0.01, 0.001),
    "slew":        (0.01, 0.001),
    "constraint":  (0.0, 0.005),
    "energy":      (0.03, 0.0001),
    "capacitance": (0.03, 0.0),
    "leakage":     (0.03, 0.0),
}
UNITS = {"delay": "ps", "slew": "ps", "constraint": "ps", "energy": "fJ", "capacitance": "fF", "leakage": "nW"}
SCALE = {"delay": 1e3, "slew": 1e3, "constraint": 1e3, "energy": 1e3, "capacitance": 1e3, "leakage": 1.0}


class CompareError(Exception):
    pass


# ===========================================================================
# Entries
# ===========================================================================
class Entry:
    """One figure of both runs, and how far it is from its limit."""

    def __init__(self, kind, where, reference, new):
        if kind not in LIMITS:
            raise CompareError(f"unknown kind {kind}")
        for value in (reference, new):
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
                raise CompareError(f"{where}: {kind} is not a finite number ({value!r})")
        self.kind, self.where, self.reference, self.new = kind, where, float(reference), float(new)
        relative, absolute = LIMITS[kind]
        self.allowed = max(relative * abs(self.reference), absolute)
        self.difference = self.new - self.reference

    @property
    def share(self):
        """The difference as a share of what is allowed (above 1 fails)."""
        if self.allowed == 0:
            return 0.0 if self.difference == 0 else math.inf
        return abs(self.difference) / self.allowed

    @property
    def passes(self):
        return self.share <= 1.0


def worst(entries):
    """The entry furthest from its reference for its limit."""
    if not entries:
        raise CompareError("no entry to pick the worst of")
    return max(entries, key=lambda entry: entry.share)


# ===========================================================================
# Walking two results
# ===========================================================================
def need(mapping, key, where):
    if not isinstance(mapping, dict) or key not in mapping:
        raise CompareError(f"{where}: no {key}")
    return mapping[key]


def same_keys(reference, new, where):
    if not isinstance(reference, dict) or not isinstance(new, dict):
        raise CompareError(f"{where}: not a table of entries")
    if set(reference) != set(new):
        raise CompareError(f"{where}: the runs differ in {sorted(set(reference) ^ set(new))}")
    return sorted(reference)


def at_load(loads, values, load):
    """A table row read at a load, straight between the grid's loads and
    beyond its ends, as a timing tool reads a Liberty table."""
    if len(loads) < 2 or len(loads) != len(values):
        raise CompareError("a table row needs two loads or more")
    index = min(max(sum(1 for each in loads if each <= load) - 1, 0), len(loads) - 2)
    low, high = loads[index], loads[index + 1]
    return values[index] + (values[index + 1] - values[index]) * (load - low) / (high - low)


def grid_entries(reference, new, figure, where, edge, loads_reference, loads_new):
    """Entries of one slew-by-load table of one output edge. A point that
    takes the slower of two phases is compared, for its slew and energy,
    with the reference's figure of the phase it took, since the phases can
    tie in delay; its delay is the slower phase's in both runs."""
    if len(reference) != len(new) or any(len(line) != len(loads_reference) for line in reference) \
            or any(len(line) != len(loads_new) for line in new):
        raise CompareError(f"{where}: the tables and their loads differ in size")
    found, flips = [], []
    for row, (line_reference, line_new) in enumerate(zip(reference, new)):
        places = [f"{where} [{row + 1},{column + 1}]" for column in range(len(line_new))]
        firsts = [need(point, edge, place) for point, place in zip(line_reference, places)]
        for column, (point, place) in enumerate(zip(line_new, places)):
            second = need(point, edge, place)
            phase = second.get("state")
            if phase is None or figure == "delay":
                values = [need(first, figure, place) for first in firsts]
            elif all("phases" in first for first in firsts):
                values = [need(need(first["phases"], str(phase.get("CLKB")), place), figure, place) for first in firsts]
                if firsts[column].get("state") != phase:
                    flips.append(place)
            elif loads_reference == loads_new and firsts[column].get("state") == phase:
                values = [need(first, figure, place) for first in firsts]
            else:
                raise CompareError(f"{place}: the runs took different phases and the reference has no other")
            found.append(Entry(figure, place, at_load(loads_reference, values, loads_new[column]),
                               need(second, figure, place)))
    return found, flips


def arc_key(arc):
    return (arc["related"], arc["output"], arc["when"] or "")


def cell_entries(name, reference, new):
    """Every entry of one cell, and the notes the comparison makes."""
    entries, notes = [], []

    loads_reference, loads_new = need(reference, "loads", name), need(new, "loads", name)
    for output in same_keys(need(reference, "max_capacitance", name), need(new, "max_capacitance", name), name):
        entries.append(Entry("capacitance", f"{name} {output} max_capacitance",
                             reference["max_capacitance"][output], new["max_capacitance"][output]))
        if need(loads_reference, output, name) != need(loads_new, output, name):
            notes.append(f"{name} {output}: max_capacitance {reference['max_capacitance'][output] * 1e3:g} fF "
                         f"against {new['max_capacitance'][output] * 1e3:g} fF, so the reference's tables "
                         f"are read at the new loads, straight between its own")

    arcs_reference = {arc_key(arc): arc for arc in need(reference, "arcs", name)}
    arcs_new = {arc_key(arc): arc for arc in need(new, "arcs", name)}
    for key in same_keys(arcs_reference, arcs_new, f"{name} arcs"):
        first, second = arcs_reference[key], arcs_new[key]
        where = f"{name} {key[0]}->{key[1]}" + (f" when {key[2]}" if key[2] else "")
        if first.get("state") != second.get("state"):
            raise CompareError(f"{where}: the runs chose different side states "
                               f"({first.get('state')} against {second.get('state')})")
        for edge in same_keys(first["edges"], second["edges"], where):
            for figure in ("delay", "slew", "energy"):
                found, flips = grid_entries(first["edges"][edge], second["edges"][edge], figure,
                                            f"{where} {edge} {figure}", edge,
                                            loads_reference[key[1]], loads_new[key[1]])
                entries += found
                notes += [f"{place}: the runs took different phases of a tie" for place in flips]

    setups_reference, setups_new = need(reference, "setup", name), need(new, "setup", name)
    for pin in same_keys(setups_reference, setups_new, f"{name} setup"):
        for constraint in same_keys(setups_reference[pin], setups_new[pin], f"{name} setup {pin}"):
            first, second = setups_reference[pin][constraint], setups_new[pin][constraint]
            where = f"{name} {pin} {constraint}"
            if first.get("state") != second.get("state"):
                raise CompareError(f"{where}: the runs chose different side states")
            for row, (line_reference, line_new) in enumerate(zip(first["table"], second["table"])):
                for column, (value_reference, value_new) in enumerate(zip(line_reference, line_new)):
                    entries.append(Entry("constraint", f"{where} [{row + 1},{column + 1}]", value_reference, value_new))

    inputs_reference, inputs_new = need(reference, "inputs", name), need(new, "inputs", name)
    for pin in same_keys(inputs_reference, inputs_new, f"{name} inputs"):
        for state in same_keys(inputs_reference[pin], inputs_new[pin], f"{name} {pin}"):
            for index, (first, second) in enumerate(zip(inputs_reference[pin][state], inputs_new[pin][state])):
                for edge in same_keys(first, second, f"{name} {pin}"):
                    where = f"{name} {pin} when {state} slew {index + 1} {edge}"
                    entries.append(Entry("capacitance", f"{where} capacitance",
                                         first[edge]["capacitance"], second[edge]["capacitance"]))
                    if (first[edge]["energy"] is None) != (second[edge]["energy"] is None):
                        raise CompareError(f"{where}: one run has an energy and the other none")
                    if first[edge]["energy"] is not None:
                        entries.append(Entry("energy", f"{where} energy", first[edge]["energy"], second[edge]["energy"]))

    for group in ("leakage", "contention_nw"):
        if (group in reference) != (group in new):
            raise CompareError(f"{name}: one run has {group} and the other not")
        if group in reference:
            for state in same_keys(reference[group], new[group], f"{name} {group}"):
                entries.append(Entry("leakage", f"{name} {group} when {state}", reference[group][state], new[group][state]))
    return entries, notes


def load(path):
    try:
        result = json.loads(pathlib.Path(path).read_text())
    except OSError as error:
        raise CompareError(f"cannot read {path}: {error}") from error
    except json.JSONDecodeError as error:
        raise CompareError(f"{path}: not a results file: {error}") from error
    need(result, "cells", str(path))
    need(result, "corner", str(path))
    return result


def compare(reference, new):
    """{cell: (entries, notes)} of two results of the same corner."""
    if reference["corner"].get("name") != new["corner"].get("name"):
        raise CompareError("the two results are of different corners")
    return {name: cell_entries(name, reference["cells"][name], new["cells"][name])
            for name in same_keys(reference["cells"], new["cells"], "cells")}


# ===========================================================================
# Report
# ===========================================================================
def limit_text(kind):
    relative, absolute = LIMITS[kind]
    parts = []
    if relative:
        parts.append(f"{relative * 100:g}%")
    if absolute:
        parts.append(f"{absolute * SCALE[kind]:g} {UNITS[kind]}")
    return " or ".join(parts)


def report(found, run):
    """Markdown of the worst entry of each kind for each cell and corner."""
    lines = [
        "<!--",
        "---------------------------------------------------------------------------",
        "characterisation_accuracy.md  characteriser against its reference run",
        "---------------------------------------------------------------------------",
        "Written by python/ocftl/charcompare.py; do not edit.",
        "-->",
        "",
        "# Characterisation accuracy",
        "",
        run.strip(),
        "",
        "Each figure is compared entry by entry, and an entry passes within the larger of its limits: "
        + ", ".join(f"{kind} {limit_text(kind)}" for kind in KINDS) + ". "
        "The table below gives the worst entry of each kind for each cell and corner, "
        "with its share of the limit (1.00 is at the limit).",
        "",
        "A D-Q entry takes the slower of the window and the hold phase. Where the two lie within a fraction "
        "of a picosecond in delay, the runs can take different ones, whose slews differ by up to 17%, so the "
        "slew and energy of such an entry are compared with the reference's figures of the phase that the new "
        "run took. Where max_capacitance differs, the reference's tables are read at the new run's loads, "
        "straight between its own, as a timing tool reads them. The notes at the end list both.",
        "",
        "| Cell | Corner | Kind | Entries | Worst entry | Reference | New | Share |",
        "|---|---|---|---|---|---|---|---|",
    ]
    failed, notes = [], []
    for corner, cells in found.items():
        for name, (entries, cell_notes) in cells.items():
            notes += [f"{corner}: {note}" for note in cell_notes]
            for kind in KINDS:
                of_kind = [entry for entry in entries if entry.kind == kind]
                if not of_kind:
                    continue
                entry = worst(of_kind)
                scale = SCALE[kind]
                lines.append(f"| {name} | {corner} | {kind} | {len(of_kind)} | {entry.where.replace('|', '&#124;')} | "
                             f"{entry.reference * scale:.4g} {UNITS[kind]} | {entry.new * scale:.4g} {UNITS[kind]} | "
                             f"{entry.share:.2f} |")
                failed += [(corner, item) for item in of_kind if not item.passes]
    lines.append("")
    if failed:
        lines.append(f"{len(failed)} entries lie beyond their limits:")
        lines.append("")
        lines += [f"- {corner} {item.where.replace('|', '&#124;')}: {item.reference * SCALE[item.kind]:.5g} against "
                  f"{item.new * SCALE[item.kind]:.5g} {UNITS[item.kind]} ({item.share:.2f} of the limit)"
                  for corner, item in failed]
    else:
        lines.append("Every entry lies within its limit.")
    residues = [(corner, item) for corner, cells in found.items() for entries, _ in cells.values()
                for item in entries if item.kind == "energy" and item.passes
                and abs(item.difference) > LIMITS["energy"][0] * abs(item.reference)]
    if residues:
        corner, item = max(residues, key=lambda pair: abs(pair[1].difference))
        lines += ["", f"{len(residues)} energy entries lie beyond 3% but within 0.1 fJ, the largest difference "
                      f"{abs(item.difference) * 1e3:.3f} fJ at {corner} {item.where} "
                      f"({item.reference * 1e3:.4g} against {item.new * 1e3:.4g} fJ)."]
    if notes:
        lines += ["", "Notes on the comparison:", ""] + [f"- {note}" for note in notes]
    return "\n".join(lines) + "\n", not failed


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare characterisation results with a reference run.")
    parser.add_argument("--reference", required=True, help="folder of the reference run (CORNER/results.json)")
    parser.add_argument("--new", required=True, help="folder of the run to judge")
    parser.add_argument("--corner", action="append", required=True)
    parser.add_argument("--run", required=True, help="file whose text names the two runs")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        run = pathlib.Path(args.run).read_text()
        found = {corner: compare(load(pathlib.Path(args.reference) / corner / "results.json"),
                                 load(pathlib.Path(args.new) / corner / "results.json"))
                 for corner in args.corner}
    except (CompareError, OSError) as error:
        print(f"charcompare: {error}", file=sys.stderr)
        return 1
    text, passed = report(found, run)
    pathlib.Path(args.out).write_text(text)
    print(text, end="")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
