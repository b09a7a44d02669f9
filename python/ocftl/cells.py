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
    Corner("tt_025C_1v80", "tt", 1.80, 25, 1.968),
    Corner("ss_100C_1v60", "ss", 1.60, 100, 3.320),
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
class Output:
    pin: str
    evaluate: str             # in evaluate (EE-FTL) or always (static), Liberty syntax, data pins only
    reset: int = 0            # level while CLK is high; 1 behind an output inverter
    node: str = None          # the EE-FTL stage output behind the inverter, if any

    @property
    def stage(self):
        return self.node or self.pin


@dataclasses.dataclass(frozen=True)
class Cell:
    name: str
    kind: str                 # eeftl: clocked stages on CLK and CLKB; static
    data: tuple               # data inputs
    outputs: tuple            # Output, in port order
    stages: tuple = ()        # (node, evaluate) of each EE-FTL stage in order; later ones may read earlier nodes

    def __post_init__(self):
        if self.kind == "eeftl" and not self.stages:
            object.__setattr__(self, "stages", tuple((out.pin, out.evaluate) for out in self.outputs))

    @property
    def inputs(self):
        return self.data + (("CLK", "CLKB") if self.kind == "eeftl" else ())

    @property
    def pins(self):
        return tuple(out.pin for out in self.outputs)

    def output(self, pin):
        for out in self.outputs:
            if out.pin == pin:
                return out
        raise CellError(f"{self.name} has no output {pin}")

    def function(self, pin):
        out = self.output(pin)
        if self.kind != "eeftl":
            return f"({out.evaluate})"
        body = f"({out.evaluate})" if len(self.data) > 1 else out.evaluate
        return f"(CLK|{body})" if out.reset else f"(!CLK&{body})"

    def value(self, pin, levels):
        """An output for a dict of input levels, as the Liberty function says."""
        return int(evaluate(self.function(pin), levels))

    def sense(self, pin, out, side):
        """+1 where the output follows the data pin under the side state, -1 where it inverts, 0 where it stays."""
        low = evaluate(self.output(out).evaluate, side | {pin: 0})
        high = evaluate(self.output(out).evaluate, side | {pin: 1})
        return int(high) - int(low)

    def sensitising(self, pin, out):
        """Side states of the other data pins in which pin alone sets the output."""
        others = [name for name in self.data if name != pin]
        states = []
        for bits in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, bits))
            if self.sense(pin, out, side):
                states.append(side)
        return states

    # Stages ------------------------------------------------------------------
    def nodes(self, data):
        """Every stage node settled in the window for a data state."""
        levels = dict(data)
        for node, text in self.stages:
            levels[node] = int(evaluate(text, levels))
        return levels

    def held(self, before, after):
        """Stage nodes once the data moves from before to after in the hold
        phase, where a stage node can fall but never rise."""
        old = self.nodes(before)
        levels = dict(after)
        for node, text in self.stages:
            levels[node] = old[node] & int(evaluate(text, levels))
        return levels

    def holds(self, out, before, after):
        """Whether a data change in the hold phase still gives the output its evaluate value."""
        node = self.held(before, after)[self.output(out).stage]
        level = 1 - node if self.output(out).reset else node
        return level == int(evaluate(self.output(out).evaluate, after))


FULL_ADDER = Cell("ocftl_fa_1", "eeftl", ("A", "B", "CIN"),
                  (Output("COUT", "A&B|CIN&(A|B)", reset=1, node="COUT_N"),
                   Output("SUM", "A^B^CIN", reset=1, node="SUM_N")),
                  stages=(("COUT_N", "!(A&B|CIN&(A|B))"), ("SUM_N", "!((A|B|CIN)&COUT_N|A&B&CIN)")))

CELLS = {cell.name: cell for cell in (
    Cell("ocftl_inv_1", "eeftl", ("A",), (Output("Y", "!A"),)),
    Cell("ocftl_carryb_1", "eeftl", ("A", "B", "C"), (Output("COUT_N", "!(A&B|C&(A|B))"),)),
    Cell("ocftl_sumb_1", "eeftl", ("A", "B", "C", "K_N"), (Output("SUM_N", "!((A|B|C)&K_N|A&B&C)"),)),
    FULL_ADDER,
    Cell("ocftl_clkinv_2", "static", ("A",), (Output("Y", "!A"),)),
    # the stages of ocftl_fa_1, with output inverters of twice the drive
    dataclasses.replace(FULL_ADDER, name="ocftl_fa_2"),
    Cell("ocftl_ha_1", "eeftl", ("A", "B"),
         (Output("COUT", "A&B", reset=1, node="K_N"),
          Output("SUM", "A^B", reset=1, node="SUM_N")),
         stages=(("K_N", "!(A&B)"), ("SUM_N", "!((A|B)&K_N)"))),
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


# Liberty's precedence: inversion, then XOR, then AND, then OR.
BINDING = {"|": 1, "&": 2, "^": 3}


def parse(text):
    """Expression tree: a name, a level, ('!', tree) or (operator, left, right)."""
    found = tokens(text)
    position = 0

    def peek():
        return found[position] if position < len(found) else None

    def take():
        nonlocal position
        position += 1
        return found[position - 1]

    def operand():
        token = peek()
        if token is None:
            raise CellError(f"'{text}' ends early")
        take()
        if token == "!":
            return ("!", operand())
        if token == "(":
            tree = binary(1)
            if peek() != ")":
                raise CellError(f"'{text}' has an unclosed bracket")
            take()
            return tree
        if token in BINDING or token == ")":
            raise CellError(f"'{text}' has {token} where an operand belongs")
        return int(token) if token in "01" else token

    def binary(least):
        tree = operand()
        while peek() in BINDING and BINDING[peek()] >= least:
            operator = take()
            tree = (operator, tree, binary(BINDING[operator] + 1))
        return tree

    tree = binary(1)
    if peek() is not None:
        raise CellError(f"cannot read '{text}' at '{peek()}'")
    return tree


def to_verilog(text):
    """Verilog of an expression; Verilog binds & tighter than ^, so an XOR
    that meets another operator is bracketed."""
    def emit(tree, parent=None):
        if isinstance(tree, int):
            return f"1'b{tree}"
        if isinstance(tree, str):
            return tree
        if tree[0] == "!":
            if isinstance(tree[1], (str, int)) or tree[1][0] == "!":
                return f"~{emit(tree[1])}"
            return f"~({emit(tree[1])})"
        operator, left, right = tree
        body = f"{emit(left, operator)} {operator} {emit(right, operator)}"
        if parent not in (None, operator) and (operator == "^" or parent == "^" or BINDING[operator] < BINDING[parent]):
            return f"({body})"
        return body
    return emit(parse(text))


def names_in(text):
    return sorted({token for token in tokens(text) if re.match(r"[A-Za-z_]", token)})


def evaluate(text, levels):
    missing = [name for name in names_in(text) if name not in levels]
    if missing:
        raise CellError(f"'{text}' needs {', '.join(missing)}")

    def value(tree):
        if isinstance(tree, int):
            return bool(tree)
        if isinstance(tree, str):
            return bool(levels[tree])
        if tree[0] == "!":
            return not value(tree[1])
        operator, left, right = tree
        if operator == "&":
            return value(left) and value(right)
        if operator == "|":
            return value(left) or value(right)
        return value(left) != value(right)
    return value(parse(text))


# ===========================================================================
# Views on disk
# ===========================================================================
SITE_UM = 0.46
HEIGHT_UM = 2.72


def lef_size(path):
    """(width, height) in um of the macro in a LEF file."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise CellError(f"cannot read {path}: {error}") from error
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", text, re.M)
    if not match:
        raise CellError(f"{path}: no SIZE line")
    return float(match.group(1)), float(match.group(2))


def area_um2(name, root=ROOT):
    width, height = lef_size(root / "lef" / f"{name}.lef")
    return round(width * height, 4)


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
