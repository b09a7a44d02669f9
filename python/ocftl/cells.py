# ---------------------------------------------------------------------------
# cells.py  cells, corners and grids of the characteriser
# ---------------------------------------------------------------------------
import dataclasses
import itertools
import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parents[2]


class CellError(Exception):
    pass


# ===========================================================================
# Corners
# ===========================================================================
@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    window_ns: float = None   # CLK fall to CLKB rise of the library's window driver


# The windows are those of the window bench in the signoff run recorded in
# doc/window_driver.md, section 2. The other corners have no bench run, so
# their max_capacitance takes the typical corner's window and says so.
CORNERS = {corner.name: corner for corner in (
    Corner("tt_025C_1v80", "tt", 1.80, 25, 0.971),
    Corner("ss_100C_1v60", "ss", 1.60, 100, 1.611),
    Corner("ff_n40C_1v95", "ff", 1.95, -40),
    Corner("sf_025C_1v80", "sf", 1.80, 25),
    Corner("fs_025C_1v80", "fs", 1.80, 25),
)}
SIGNOFF_CORNERS = ("tt_025C_1v80", "ss_100C_1v60")
EXTRA_CORNERS = ("ff_n40C_1v95", "sf_025C_1v80", "fs_025C_1v80")


def corner(name):
    try:
        return CORNERS[name]
    except KeyError:
        raise CellError(f"unknown corner {name} (have {', '.join(CORNERS)})") from None


# ===========================================================================
# Grids
# ===========================================================================
SLEWS_NS = (0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5)
SETUP_SLEWS_NS = (0.01, 0.122474, 1.5)
LIGHTEST_PF = 0.0005
MAX_TRANSITION_NS = 1.5
WINDOW_MARGIN = 1.30          # window over the slowest C-Q rise; the spec asks 1.25
WINDOW_CLK_SLEW_NS = 0.03     # the benches' 50 ps CLK edges, 20% to 80%


def loads(max_capacitance_pf, count=7):
    """Loads from the lightest to max_capacitance, evenly spaced in log."""
    if max_capacitance_pf <= LIGHTEST_PF:
        raise CellError(f"max_capacitance {max_capacitance_pf} pF is not above {LIGHTEST_PF} pF")
    ratio = (max_capacitance_pf / LIGHTEST_PF) ** (1 / (count - 1))
    return tuple(round(LIGHTEST_PF * ratio ** index, 7) for index in range(count))


# ===========================================================================
# Cells
# ===========================================================================
@dataclasses.dataclass(frozen=True)
class Cell:
    name: str
    kind: str                 # eeftl: clocked stage on CLK and CLKB; static
    data: tuple               # data inputs
    output: str
    evaluate: str             # output in evaluate (EE-FTL) or always (static), Liberty syntax

    @property
    def inputs(self):
        return self.data + (("CLK", "CLKB") if self.kind == "eeftl" else ())

    @property
    def function(self):
        if self.kind == "eeftl":
            return f"(!CLK&({self.evaluate}))" if len(self.data) > 1 else f"(!CLK&{self.evaluate})"
        return f"({self.evaluate})"

    def value(self, levels):
        """The output for a dict of input levels, as the Liberty function says."""
        return int(evaluate(self.function, levels))

    def high_level(self, pin, side):
        """Level of a data pin that leaves the output high in evaluate, the others at side."""
        return 0 if evaluate(self.evaluate, side | {pin: 0}) else 1

    def sensitising(self, pin):
        """Side states of the other data pins in which pin alone sets the output."""
        others = [name for name in self.data if name != pin]
        states = []
        for bits in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, bits))
            if evaluate(self.evaluate, side | {pin: 0}) != evaluate(self.evaluate, side | {pin: 1}):
                states.append(side)
        return states


CELLS = {cell.name: cell for cell in (
    Cell("ocftl_inv_1", "eeftl", ("A",), "Y", "!A"),
    Cell("ocftl_clkinv_2", "static", ("A",), "Y", "!A"),
)}


def cell(name):
    try:
        return CELLS[name]
    except KeyError:
        raise CellError(f"unknown cell {name}") from None


# ===========================================================================
# Boolean expressions in Liberty syntax
# ===========================================================================
TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z_0-9]*)|([!&|^()])|([01]))")


def tokens(text):
    position, found = 0, []
    text = text.strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            raise CellError(f"cannot read '{text}' at '{text[position:]}'")
        found.append(match.group(1) or match.group(2) or match.group(3))
        position = match.end()
    return found


def to_python(text):
    words = {"!": " not ", "&": " and ", "|": " or ", "^": " != "}
    return "".join(words.get(token, f" {token} ") for token in tokens(text))


def to_verilog(text):
    words = {"!": "~", "&": " & ", "|": " | ", "^": " ^ "}
    return "".join(words.get(token, token) for token in tokens(text)).strip()


def names_in(text):
    return sorted({token for token in tokens(text) if re.match(r"[A-Za-z_]", token)})


def evaluate(text, levels):
    missing = [name for name in names_in(text) if name not in levels]
    if missing:
        raise CellError(f"'{text}' needs {', '.join(missing)}")
    return bool(eval(to_python(text), {"__builtins__": {}}, {name: bool(level) for name, level in levels.items()}))


# ===========================================================================
# Views on disk
# ===========================================================================
def area_um2(name, root=ROOT):
    path = root / "lef" / f"{name}.lef"
    try:
        text = path.read_text()
    except OSError as error:
        raise CellError(f"cannot read {path}: {error}") from error
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", text, re.M)
    if not match:
        raise CellError(f"{path}: no SIZE line")
    return round(float(match.group(1)) * float(match.group(2)), 4)


def ports(netlist, name):
    """Port order of a subcircuit in an extracted netlist."""
    try:
        text = pathlib.Path(netlist).read_text()
    except OSError as error:
        raise CellError(f"cannot read {netlist}: {error}") from error
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", text, re.M | re.I)
    if not match:
        raise CellError(f"{netlist}: no subcircuit {name}")
    return match.group(1).split()
