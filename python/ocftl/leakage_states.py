# ---------------------------------------------------------------------------
# leakage_states.py  window states that a leakage group must not hold
# ---------------------------------------------------------------------------
# OpenSTA takes CLK and CLKB as independent inputs, so a leakage state of the
# window (CLK and CLKB both low) would be charged far beyond its share of the
# cycle (Design review of the architecture, finding 11). The Liberty keeps
# leakage states for reset and hold only, and window_states() finds any
# leakage group of an EE-FTL cell that holds in the window.
import itertools

from ocftl import cells, tables


def input_pins(cell):
    return [name for name, pin in tables.pins(cell).items() if tables.text(pin["direction"]) == "input"]


def window_states(library):
    """(cell, when) of every leakage group of an EE-FTL cell (one with CLK
    and CLKB inputs) that holds for some inputs with CLK and CLKB both low,
    and the EE-FTL cells read. A when that names a pin the cell lacks, or
    that cannot be read, fails (cells.CellError)."""
    found, read = [], []
    for cell in library.get_groups("cell"):
        name, pins = tables.text(cell.args[0]), input_pins(cell)
        if not {"CLK", "CLKB"} <= set(pins):
            continue
        read.append(name)
        others = [pin for pin in pins if pin not in ("CLK", "CLKB")]
        for group in cell.get_groups("leakage_power"):
            if group.get("when") is None:
                # a group without a state holds in every state, the window too
                found.append((name, "(no when)"))
                continue
            when = tables.text(group["when"])
            for levels in itertools.product((0, 1), repeat=len(others)):
                if cells.evaluate(when, dict(zip(others, levels), CLK=0, CLKB=0)):
                    found.append((name, when))
                    break
    return found, read
