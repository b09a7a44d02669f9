# ---------------------------------------------------------------------------
# verilog.py  Verilog models with specify delays from the Liberty
# ---------------------------------------------------------------------------
import argparse
import pathlib
import sys

if __package__ in (None, ""):
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
    __package__ = "ocftl"

from ocftl import cells as library
from ocftl import tables
from ocftl.tables import TableError, find_cell, pins, read, text


class VerilogError(Exception):
    pass


# Table entry of every specify delay: slew 0.122 ns and the fifth load of
# the grid, in the first Liberty file given (the typical corner). The
# window setup is the entry at CLKB and data slews of 0.122 ns. The fourth
# load put the SUM C-Q of ocftl_fa_1 at tt (0.4707 ns) just below the
# least entry of its ss table (0.4756 ns), since that delay comes from the
# cell's two stages and barely moves with the load.
ENTRY = (3, 4)
SETUP_ENTRY = (1, 1)


# ===========================================================================
# Reading the Liberty
# ===========================================================================
def arcs(cell):
    """(constrained or output pin, related pin, when, table kind) -> values array."""
    return {key: found.values for key, found in tables.tables(cell).items() if "power" not in key[3]}


def entry(table, at, key):
    try:
        return float(table[at])
    except (IndexError, TypeError) as error:
        raise VerilogError(f"table {key} has no entry {at}") from error


# ===========================================================================
# Model
# ===========================================================================
def delays(spec, cells):
    """Specify lines with their values, each checked against every corner's
    table range. A pin with several timing groups to an output takes the
    slowest of them for each edge."""
    first = arcs(cells[0])
    every = [arcs(cell) for cell in cells]
    lines = []
    for out in spec.pins:
        for pin in (("CLK",) if spec.kind == "eeftl" else ()) + spec.data:
            values = []
            for kind in ("cell_rise", "cell_fall"):
                keys = sorted(key for key in first if key[:2] == (out, pin) and key[3] == kind)
                if not keys:
                    raise VerilogError(f"{spec.name}: the Liberty has no {kind} table from {pin} to {out}")
                values.append(checked(spec, keys, first, every, ENTRY))
            lines.append(f"    ({pin} => {out}) = ({values[0]:.4f}, {values[1]:.4f});")
    if spec.kind == "eeftl":
        for pin in spec.data:
            found = False
            for kind, edge in (("rise_constraint", "posedge"), ("fall_constraint", "negedge")):
                key = (pin, "CLKB", "!CLK", kind)
                if key in first:
                    found = True
                    value = checked(spec, [key], first, every, SETUP_ENTRY)
                    lines.append(f"    $setup({edge} {pin}, posedge CLKB, {value:.4f});")
            if not found:
                raise VerilogError(f"{spec.name}: the Liberty has no window setup of {pin}")
    return lines


def checked(spec, keys, first, every, at):
    """The largest entry of some tables in the first corner, which must lie
    inside the range of the same tables at every corner."""
    value = max(entry(first[key], at, key) for key in keys)
    for corner in every:
        missing = [key for key in keys if key not in corner]
        if missing:
            raise VerilogError(f"{spec.name}: a corner has no table {missing[0]}")
        low = min(float(corner[key].min()) for key in keys)
        high = max(float(corner[key].max()) for key in keys)
        if not low <= value <= high:
            raise VerilogError(f"{spec.name}: {keys[0]} value {value:.4g} lies outside a corner's range {low:.4g}..{high:.4g}")
    return round(value, 4)


def model(spec, cells):
    cell_pins = pins(cells[0])
    ports = list(spec.inputs) + list(spec.pins)
    missing = [pin for pin in ports if pin not in cell_pins]
    if missing:
        raise VerilogError(f"{spec.name}: the Liberty lacks pins {missing}")

    body = []
    for out in spec.outputs:
        check_function(spec, out.pin, text(cell_pins[out.pin]["function"]))
        evaluate = library.to_verilog(out.evaluate)
        if spec.kind == "eeftl":
            body.append(f"  // CLK high is reset ({out.pin} = {out.reset}); CLK low evaluates")
            body.append(f"  assign {out.pin} = CLK ? 1'b{out.reset} : {evaluate};")
        else:
            body += ["  // static", f"  assign {out.pin} = {evaluate};"]
    lines = ["// ---------------------------------------------------------------------------",
             f"// {spec.name}.v  behavioural model of {spec.name}",
             "// ---------------------------------------------------------------------------",
             "// Written by python/ocftl/verilog.py from the Liberty; do not edit.",
             "`timescale 1ns / 1ps",
             "`celldefine",
             f"module {spec.name} ({', '.join(ports)});"]
    lines += [f"  input  {pin};" for pin in spec.inputs] + [f"  output {pin};" for pin in spec.pins] + [""]
    lines += body + ["", "  specify"]
    lines += delays(spec, cells)
    lines += ["  endspecify", "endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def check_function(spec, output, stated):
    """The Liberty's function must be the cell's, state by state."""
    names = list(spec.inputs)
    for bits in range(2 ** len(names)):
        levels = {name: (bits >> index) & 1 for index, name in enumerate(names)}
        if library.evaluate(stated, levels) != bool(spec.value(output, levels)):
            raise VerilogError(f"{spec.name}: Liberty function {stated} of {output} differs from the cell's at {levels}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write Verilog models from Liberty files.")
    parser.add_argument("liberty", nargs="+", help="Liberty files, the typical corner first")
    parser.add_argument("--out", required=True, help="folder of the models")
    args = parser.parse_args(argv)
    try:
        libraries = [read(path) for path in args.liberty]
        texts = {name: model(spec, [find_cell(liberty, name) for liberty in libraries])
                 for name, spec in library.CELLS.items()}
    except (VerilogError, TableError, library.CellError) as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    folder = pathlib.Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    for name, body in texts.items():
        (folder / f"{name}.v").write_text(body)
    return 0


if __name__ == "__main__":
    sys.exit(main())
