# ---------------------------------------------------------------------------
# tables.py  Liberty tables: reading and interpolation
# ---------------------------------------------------------------------------
import pathlib

import numpy as np
from liberty.parser import parse_liberty
from scipy.interpolate import RegularGridInterpolator


class TableError(Exception):
    pass


def text(value):
    return str(value).strip('"')


def read(path):
    try:
        return parse_liberty(pathlib.Path(path).read_text())
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from error
    except Exception as error:  # the parser raises bare exceptions on bad text
        raise TableError(f"{path}: not readable Liberty: {error}") from error


def find_cell(liberty, name):
    for group in liberty.get_groups("cell"):
        if text(group.args[0]) == name:
            return group
    raise TableError(f"the Liberty has no cell {name}")


def pins(cell):
    return {text(pin.args[0]): pin for pin in cell.get_groups("pin")}


class Table:
    def __init__(self, group, key):
        self.key = key
        self.values = np.atleast_2d(np.array(group.get_array("values"), dtype=float))
        self.index_1 = np.array(group.get_array("index_1"), dtype=float).ravel()
        self.index_2 = (np.array(group.get_array("index_2"), dtype=float).ravel()
                        if group.get("index_2") is not None else None)
        shape = (len(self.index_1), len(self.index_2) if self.index_2 is not None else 1)
        if self.index_2 is None and self.values.shape == (1, len(self.index_1)):
            self.values = self.values.T
        if self.values.shape != shape:
            raise TableError(f"table {key} holds {self.values.shape} values for indices {shape}")

    def at(self, first, second=None):
        """Linear interpolation inside the table; a point outside it fails."""
        if self.index_2 is None:
            if not self.index_1[0] <= first <= self.index_1[-1]:
                raise TableError(f"{first} lies outside table {self.key}")
            return float(np.interp(first, self.index_1, self.values[:, 0]))
        point = (first, second)
        if not (self.index_1[0] <= first <= self.index_1[-1] and self.index_2[0] <= second <= self.index_2[-1]):
            raise TableError(f"{point} lies outside table {self.key}")
        return float(RegularGridInterpolator((self.index_1, self.index_2), self.values)(point))


def tables(cell):
    """(pin, related pin, when, table kind) -> Table, for timing and internal power."""
    found = {}
    for name, pin in pins(cell).items():
        for kind in ("timing", "internal_power"):
            for group in pin.get_groups(kind):
                related = text(group["related_pin"]) if group.get("related_pin") else ""
                when = text(group["when"]) if group.get("when") else ""
                for table in group.groups:
                    key = (name, related, when, table.group_name)
                    if key in found:
                        raise TableError(f"{text(cell.args[0])}: two tables {key}")
                    found[key] = Table(table, key)
    return found


def table(cell, key):
    found = tables(cell)
    if key not in found:
        raise TableError(f"{text(cell.args[0])} has no table {key}")
    return found[key]


def leakage(cell):
    return {text(group["when"]): float(group["value"]) for group in cell.get_groups("leakage_power")}
