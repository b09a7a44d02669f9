# ---------------------------------------------------------------------------
# test_leakage_states.py  no window state in a leakage group of the Liberty
# ---------------------------------------------------------------------------
import pathlib
import tomllib

import pytest

from ocftl import leakage_states, tables
from ocftl.cells import CellError
from ocftl.tables import TableError

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = tomllib.loads((ROOT / "signoff" / "ocftl.limits.toml").read_text())
SETUP = tomllib.loads((ROOT / "signoff" / "ocftl.toml").read_text())
EEFTL = [cell["name"] for cell in SETUP["cell"] if cell.get("precharge") == "CLK"]


def small(when_lines):
    """A Liberty with one EE-FTL cell and one static cell, leakage groups as given."""
    groups = "\n".join(f'        leakage_power () {{ {line} value : 1.0; }}' for line in when_lines)
    return f"""library (small) {{
    /* a comment */
    capacitive_load_unit (1.0, "pf");
    cell ("stage") {{
        area : 6.256;
{groups}
        pin ("A") {{ direction : input; capacitance : 0.001; }}
        pin ("CLK") {{ direction : input; rise_capacitance : 0.002; }}
        pin ("CLKB") {{ direction : input; }}
        pin ("Y") {{ direction : output; function : "!A&!CLK"; }}
    }}
    cell ("static") {{
        leakage_power () {{ when : "!A"; value : 1.0; }}
        pin ("A") {{ direction : input; }}
        pin ("Y") {{ direction : output; }}
    }}
}}
"""


def parse(text, tmp_path):
    path = tmp_path / "small.lib"
    path.write_text(text)
    return tables.read(path)


def states(text, tmp_path):
    return leakage_states.window_states(parse(text, tmp_path))


# ===========================================================================
# The committed Liberty
# ===========================================================================
@pytest.mark.parametrize("corner", [corner["name"] for corner in CONFIG["corner"]])
def test_no_window_state_in_the_leakage_groups(corner):
    library = tables.read(ROOT / "lib" / f"ocftl__{corner}.lib")
    found, read = leakage_states.window_states(library)
    assert found == []
    assert read == EEFTL
    for name in read:
        assert tables.leakage(tables.find_cell(library, name)), name


# ===========================================================================
# The check itself
# ===========================================================================
def test_reset_and_hold_states_pass(tmp_path):
    assert states(small(['when : "A&CLK&!CLKB";', 'when : "!A&!CLK&CLKB";']), tmp_path) == ([], ["stage"])


@pytest.mark.parametrize("when", ["A&!CLK&!CLKB", "!CLK", "!(CLK|CLKB)", "!CLK&A|CLK", "!CLK&!(CLKB&A)",
                                  "A^CLK^CLKB", "1"])
def test_a_state_that_holds_in_the_window_is_found(when, tmp_path):
    found, _ = states(small(['when : "A&CLK&!CLKB";', f'when : "{when}";']), tmp_path)
    assert found == [("stage", when)]


@pytest.mark.parametrize("when", ["!A&!CLK&CLKB", "CLK", "CLK|CLKB", "(CLK|CLKB)&!A", "0"])
def test_a_state_just_outside_the_window_passes(when, tmp_path):
    assert states(small([f'when : "{when}";']), tmp_path)[0] == []


def test_a_group_without_a_state_is_found(tmp_path):
    assert states(small(["value : 1.0;"]), tmp_path)[0] == [("stage", "(no when)")]


def test_static_cells_are_not_read(tmp_path):
    assert states(small([]), tmp_path)[1] == ["stage"]


@pytest.mark.parametrize("when", ["A&&CLK", "A&(CLK", "A&NOPIN", "A CLK", "A&CLK)", "A%CLK", "CLK'&A", ""])
def test_a_garbled_state_fails(when, tmp_path):
    with pytest.raises(CellError):
        states(small([f'when : "{when}";']), tmp_path)


@pytest.mark.parametrize("text", [
    small([]).rstrip()[:-1],                            # no closing brace
    small([]).replace("area :", "area ="),
    "",
])
def test_a_garbled_file_fails(text, tmp_path):
    with pytest.raises(TableError):
        leakage_states.window_states(parse(text, tmp_path))


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(TableError):
        tables.read(tmp_path / "ocftl__nokit.lib")
