# ---------------------------------------------------------------------------
# test_sta.py  OpenSTA on the committed Liberty files
# ---------------------------------------------------------------------------
import os
import pathlib
import re
import subprocess

import pytest

from ocftl import tables

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CORNERS = ("tt_025C_1v80", "ss_100C_1v60")


def sta(script, **variables):
    """Run OpenSTA on a script; a missing sta fails, as any check that cannot run."""
    environment = dict(os.environ, **{name: str(value) for name, value in variables.items()})
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True,
                         text=True, env=environment, timeout=300)
    return run.returncode, run.stdout + run.stderr


@pytest.mark.parametrize("corner", CORNERS)
def test_opensta_reads_the_liberty_without_warnings(corner, tmp_path):
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {ROOT / 'lib' / f'ocftl__{corner}.lib'}\nexit\n")
    code, output = sta(script)
    assert code == 0, output
    assert not re.search(r"warning|error", output, re.I), output


def test_opensta_flags_a_garbled_liberty(tmp_path):
    broken = tmp_path / "broken.lib"
    text = (ROOT / "lib" / "ocftl__tt_025C_1v80.lib").read_text()
    broken.write_text(text[: len(text) // 2])
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {broken}\nexit\n")
    code, output = sta(script)
    assert code != 0 or re.search(r"warning|error", output, re.I)


def path_lines(output):
    """(pin, sense, incremental delay) of each cell pin on the printed path."""
    found = []
    for line in output.splitlines():
        match = re.match(r"\s*([-\d.]+)\s+[\d.]+\s+([v^])\s+(stage\d/\w+)\s+\(ocftl_inv_1\)", line)
        if match:
            found.append((match.group(3), match.group(2), float(match.group(1))))
    return found


def test_chain_of_three_shows_cq_dq_and_a_fall():
    liberty = ROOT / "lib" / "ocftl__tt_025C_1v80.lib"
    code, output = sta(CASES / "chain3.tcl", LIBERTY=liberty, NETLIST=CASES / "chain3.v")
    assert code == 0, output
    assert not re.search(r"warning|error", output, re.I), output
    found = path_lines(output)
    pins = [(pin, sense) for pin, sense, _ in found]
    assert pins == [("stage1/CLK", "v"), ("stage1/Y", "^"), ("stage2/A", "^"), ("stage2/Y", "v"),
                    ("stage3/A", "v"), ("stage3/Y", "^")], output

    # each arc's delay is its own table's, not a neighbour's
    cell = tables.find_cell(tables.read(liberty), "ocftl_inv_1")
    delays = {pin: delay for pin, _, delay in found}
    rise = tables.table(cell, ("Y", "CLK", "", "cell_rise"))
    dq = tables.table(cell, ("Y", "A", "!CLK", "cell_fall"))
    fall_arc = tables.table(cell, ("Y", "A", "!CLK&!CLKB", "cell_rise"))
    assert rise.values.min() <= delays["stage1/Y"] <= rise.values.max()
    assert dq.values.min() <= delays["stage2/Y"] <= dq.values.max()
    assert fall_arc.values.min() <= delays["stage3/Y"] <= fall_arc.values.max()
    assert delays["stage3/Y"] > delays["stage2/Y"]
