# ---------------------------------------------------------------------------
# liberty_read.py  reads a Liberty file, and finds the window states that a
#                  leakage group must not hold
# ---------------------------------------------------------------------------
# OpenSTA takes CLK and CLKB as independent inputs, so a leakage state of the
# window (CLK and CLKB both low) would be charged far beyond its share of the
# cycle (Design review of the architecture, finding 11). The Liberty keeps
# leakage states for reset and hold only, and window_states() finds any
# leakage group of an EE-FTL cell that holds in the window.
import itertools
import pathlib
import re

TOKEN = re.compile(r'\s*(?:("(?:[^"\\]|\\.)*")|([A-Za-z0-9_.+\-!&|^\'*]+)|([(){}:;,]))')


class LibertyError(Exception):
    pass


class Group:
    """A Liberty group: its kind, its arguments, its simple attributes and its groups."""

    def __init__(self, kind, args):
        self.kind, self.args = kind, args
        self.attributes = {}
        self.groups = []

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def named(self, kind, name):
        found = [group for group in self.children(kind) if group.args == [name]]
        if len(found) != 1:
            raise LibertyError(f"{self.kind} {self.args}: {len(found)} {kind} groups named {name}")
        return found[0]


# ===========================================================================
# Reading
# ===========================================================================
def tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S).replace("\\\n", " ")
    found, at = [], 0
    while True:
        match = TOKEN.match(text, at)
        if match is None or match.end() == at:
            if text[at:].strip():
                line = text.count("\n", 0, at) + 1
                raise LibertyError(f"line {line}: cannot read {text[at:at + 40]!r}")
            return found
        word = match.group(1) or match.group(2) or match.group(3)
        if word is not None:
            found.append(word)
        at = match.end()


def unquote(word):
    return word[1:-1] if word.startswith('"') else word


def parse(text):
    """The library group of a Liberty text; anything it cannot read fails."""
    words = tokens(text)
    position = 0

    def take(expected=None):
        nonlocal position
        if position >= len(words):
            raise LibertyError("the file ends inside a statement")
        word = words[position]
        if expected is not None and word != expected:
            raise LibertyError(f"expected {expected!r}, read {word!r} (token {position})")
        position += 1
        return word

    def body(group):
        while True:
            if position >= len(words):
                raise LibertyError(f"{group.kind} {group.args}: no closing brace")
            if words[position] == "}":
                take("}")
                return
            statement(group)

    def statement(group):
        name = take()
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name):
            raise LibertyError(f"{name!r} is not an attribute or group name")
        word = take()
        if word == ":":
            value = take()
            take(";")
            group.attributes[name] = unquote(value)
            return
        if word != "(":
            raise LibertyError(f"{name}: expected ':' or '(', read {word!r}")
        args = []
        while words[position] != ")":
            args.append(unquote(take()))
            if words[position] == ",":
                take(",")
        take(")")
        if position < len(words) and words[position] == "{":
            take("{")
            child = Group(name, args)
            body(child)
            group.groups.append(child)
        else:
            if position < len(words) and words[position] == ";":
                take(";")
            group.attributes.setdefault(name, args)

    root = Group("file", [])
    while position < len(words):
        statement(root)
    libraries = root.children("library")
    if len(libraries) != 1 or len(root.groups) != 1:
        raise LibertyError(f"{len(libraries)} library groups in the file, need one alone")
    return libraries[0]


def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: no such file")
    return parse(path.read_text())


# ===========================================================================
# Boolean functions of Liberty
# ===========================================================================
def function_tokens(text):
    found = re.findall(r"[A-Za-z_][A-Za-z0-9_]*|[01]|[!'&*|+^()]|\S", text)
    for word in found:
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*|[01]|[!'&*|+^()]", word):
            raise LibertyError(f"{text!r}: cannot read {word!r}")
    return found


def evaluate(text, values):
    """The value of a Liberty function (!, ', &, *, |, +, ^, brackets) for
    the given pin values; a pin it names that has no value fails."""
    words = function_tokens(text)
    position = 0

    def peek():
        return words[position] if position < len(words) else None

    def take():
        nonlocal position
        position += 1
        return words[position - 1]

    def primary():
        word = peek()
        if word is None:
            raise LibertyError(f"{text!r} ends early")
        take()
        if word == "!":
            return not primary()
        if word == "(":
            value = either()
            if peek() != ")":
                raise LibertyError(f"{text!r}: no closing bracket")
            take()
            return value
        if word in ("0", "1"):
            value = word == "1"
        elif re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", word):
            if word not in values:
                raise LibertyError(f"{text!r}: {word} is not a pin of the cell")
            value = values[word]
        else:
            raise LibertyError(f"{text!r}: {word!r} where a pin was expected")
        while peek() == "'":
            take()
            value = not value
        return value

    def both():
        value = primary()
        while peek() in ("&", "*"):
            take()
            value = primary() and value
        return value

    def exclusive():
        value = both()
        while peek() == "^":
            take()
            value = both() != value
        return value

    def either():
        value = exclusive()
        while peek() in ("|", "+"):
            take()
            value = exclusive() or value
        return value

    value = either()
    if position != len(words):
        raise LibertyError(f"{text!r}: cannot read past {words[position]!r}")
    return value


# ===========================================================================
# Window states in leakage groups
# ===========================================================================
def input_pins(cell):
    return [pin.args[0] for pin in cell.children("pin") if pin.attributes.get("direction") == "input"]


def window_states(library):
    """(cell, when) of every leakage group of an EE-FTL cell (one with CLK
    and CLKB inputs) that holds for some inputs with CLK and CLKB both low,
    and the EE-FTL cells read."""
    found, cells = [], []
    for cell in library.children("cell"):
        pins = input_pins(cell)
        if not {"CLK", "CLKB"} <= set(pins):
            continue
        cells.append(cell.args[0])
        others = [pin for pin in pins if pin not in ("CLK", "CLKB")]
        for group in cell.children("leakage_power"):
            when = group.attributes.get("when")
            if when is None:
                # a group without a state holds in every state, the window too
                found.append((cell.args[0], "(no when)"))
                continue
            for levels in itertools.product((False, True), repeat=len(others)):
                values = dict(zip(others, levels), CLK=False, CLKB=False)
                if evaluate(when, values):
                    found.append((cell.args[0], when))
                    break
    return found, cells
