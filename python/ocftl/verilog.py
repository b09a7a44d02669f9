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


# Table entry of every specify delay: slew 0.122 ns and the fourth load of
# the grid, in the first Liberty file given (the typical corner). The
# window setup is the entry at CLKB and data slews of 0.122 ns.
ENTRY = (3, 3)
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
    """Specify lines with their values, each checked against every corner's table range."""
    first = arcs(cells[0])
    every = [arcs(cell) for cell in cells]
    out = spec.output
    wanted = []
    if spec.kind == "eeftl":
        wanted.append(("path", "CLK", ((out, "CLK", "", "cell_rise"), (out, "CLK", "", "cell_fall"))))
        for pin in spec.data:
            wanted.append(("path", pin, ((out, pin, "!CLK&!CLKB", "cell_rise"), (out, pin, "!CLK", "cell_fall"))))
            wanted.append(("setup", pin, ((pin, "CLKB", "!CLK", "fall_constraint"),)))
    else:
        for pin in spec.data:
            wanted.append(("path", pin, ((out, pin, "", "cell_rise"), (out, pin, "", "cell_fall"))))

    lines = []
    for kind, pin, keys in wanted:
        values = []
        for key in keys:
            if key not in first:
                raise VerilogError(f"{spec.name}: the Liberty has no table {key}")
            at = SETUP_ENTRY if kind == "setup" else ENTRY
            value = entry(first[key], at, key)
            for corner in every:
                if key not in corner:
                    raise VerilogError(f"{spec.name}: a corner has no table {key}")
                low, high = float(corner[key].min()), float(corner[key].max())
                if not low <= value <= high:
                    raise VerilogError(f"{spec.name}: {key} value {value:.4g} lies outside a corner's range {low:.4g}..{high:.4g}")
            values.append(round(value, 4))
        if kind == "path":
            lines.append(f"    ({pin} => {out}) = ({values[0]:.4f}, {values[1]:.4f});")
        else:
            lines.append(f"    $setup(negedge {pin}, posedge CLKB, {values[0]:.4f});")
    return lines


def model(spec, cells):
    cell_pins = pins(cells[0])
    stated = text(cell_pins[spec.output]["function"])
    check_function(spec, stated)
    ports = list(spec.inputs) + [spec.output]
    missing = [pin for pin in ports if pin not in cell_pins]
    if missing:
        raise VerilogError(f"{spec.name}: the Liberty lacks pins {missing}")

    if spec.kind == "eeftl":
        comment = f"CLK high is reset ({spec.output} = 0); CLK low evaluates"
        body = f"CLK ? 1'b0 : {library.to_verilog(spec.evaluate)}"
    else:
        comment = "static"
        body = library.to_verilog(spec.evaluate)
    lines = ["// ---------------------------------------------------------------------------",
             f"// {spec.name}.v  behavioural model of {spec.name}",
             "// ---------------------------------------------------------------------------",
             "// Written by python/ocftl/verilog.py from the Liberty; do not edit.",
             "`timescale 1ns / 1ps",
             "`celldefine",
             f"module {spec.name} ({', '.join(ports)});"]
    lines += [f"  input  {pin};" for pin in spec.inputs] + [f"  output {spec.output};", ""]
    lines += [f"  // {comment}", f"  assign {spec.output} = {body};", "", "  specify"]
    lines += delays(spec, cells)
    lines += ["  endspecify", "endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def check_function(spec, stated):
    """The Liberty's function must be the cell's, state by state."""
    names = list(spec.inputs)
    for bits in range(2 ** len(names)):
        levels = {name: (bits >> index) & 1 for index, name in enumerate(names)}
        if library.evaluate(stated, levels) != bool(spec.value(levels)):
            raise VerilogError(f"{spec.name}: Liberty function {stated} differs from the cell's at {levels}")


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
