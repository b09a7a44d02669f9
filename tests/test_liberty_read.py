# ---------------------------------------------------------------------------
# test_liberty_read.py  no window state in a leakage group of the Liberty
# ---------------------------------------------------------------------------
import pathlib
import tomllib

import pytest

from ocftl import liberty_read
from ocftl.liberty_read import LibertyError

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


def states(text):
    return liberty_read.window_states(liberty_read.parse(text))


# ===========================================================================
# The committed Liberty
# ===========================================================================
@pytest.mark.parametrize("corner", [corner["name"] for corner in CONFIG["corner"]])
def test_no_window_state_in_the_leakage_groups(corner):
    library = liberty_read.read(ROOT / "lib" / f"ocftl__{corner}.lib")
    found, cells = liberty_read.window_states(library)
    assert found == []
    assert cells == EEFTL
    for name in cells:
        assert library.named("cell", name).children("leakage_power"), name


# ===========================================================================
# The check itself
# ===========================================================================
def test_reset_and_hold_states_pass():
    assert states(small(['when : "A&CLK&!CLKB";', 'when : "!A&!CLK&CLKB";'])) == ([], ["stage"])


@pytest.mark.parametrize("when", ["A&!CLK&!CLKB", "!CLK", "!(CLK|CLKB)", "CLK'&A+CLK", "!CLK&CLKB'",
                                  "A^CLK^CLKB", "1"])
def test_a_state_that_holds_in_the_window_is_found(when):
    found, _ = states(small(['when : "A&CLK&!CLKB";', f'when : "{when}";']))
    assert found == [("stage", when)]


@pytest.mark.parametrize("when", ["!A&!CLK&CLKB", "CLK", "CLK|CLKB", "(CLK+CLKB)&!A", "0"])
def test_a_state_just_outside_the_window_passes(when):
    assert states(small([f'when : "{when}";']))[0] == []


def test_a_group_without_a_state_is_found():
    assert states(small(["area : 1;"]))[0] == [("stage", "(no when)")]


def test_static_cells_are_not_read():
    assert states(small([]))[1] == ["stage"]


@pytest.mark.parametrize("when", ["A&&CLK", "A&(CLK", "A&NOPIN", "A CLK", "A&CLK)", "A%CLK", ""])
def test_a_garbled_state_fails(when):
    with pytest.raises(LibertyError):
        states(small([f'when : "{when}";']))


@pytest.mark.parametrize("text", [
    small([]).rstrip()[:-1],                            # no closing brace
    small([]).replace("area : 6.256;", "area : 6.256"),  # no semicolon
    small([]).replace("area :", "area ="),
    small([]) + "library (second) { }\n",
    "",
])
def test_a_garbled_file_fails(text):
    with pytest.raises(LibertyError):
        liberty_read.parse(text)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(LibertyError):
        liberty_read.read(tmp_path / "ocftl__nokit.lib")


def test_reads_attributes_and_pins():
    library = liberty_read.parse(small([]))
    stage = library.named("cell", "stage")
    assert stage.attributes["area"] == "6.256"
    assert stage.named("pin", "CLK").attributes["rise_capacitance"] == "0.002"
    assert library.attributes["capacitive_load_unit"] == ["1.0", "pf"]
    assert liberty_read.input_pins(stage) == ["A", "CLK", "CLKB"]
