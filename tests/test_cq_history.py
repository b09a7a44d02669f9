# ---------------------------------------------------------------------------
# test_cq_history.py  a window arc after a C-Q rise, against the Liberty
# ---------------------------------------------------------------------------
"""ocftl_sumb_1, A to SUM_N rise in the window with B = C = 0 and K_N = 1, at
ss_100C_1v60, the largest slew (1.5 ns) and load (max_capacitance) of the
table: a second simulation in two histories of the same window, SUM_N
contended since reset and SUM_N risen in its C-Q, pulled low by A and then
released. The Liberty states each delay entry as the slowest of the states
and phases of its group, so it must be at least the delay of each history,
within 1% for the difference of the two simulations. The A fall, the load
and the time from the CLK fall are the characteriser's (python/ocftl/char.py:
ramp, settle, LEAD and PATH_SLEW_NS)."""
import pathlib
import re
import subprocess

import jinja2
import pytest

from ocftl import cells, char, tables

ROOT = pathlib.Path(__file__).resolve().parents[1]
CORNER = cells.corner("ss_100C_1v60")
LIBERTY = ROOT / "lib" / f"ocftl__{CORNER.name}.lib"
KEY = ("SUM_N", "A", "!CLK&!CLKB", "cell_rise")
SHORT = 0.01          # the share by which the Liberty may lie under a second simulation


@pytest.fixture(scope="module")
def entry():
    """The Liberty's largest slew and load of the window arc and its delay in ns."""
    table = tables.table(tables.find_cell(tables.read(LIBERTY), "ocftl_sumb_1"), KEY)
    return {"slew": table.index_1[-1], "load": table.index_2[-1], "delay": table.values[-1][-1]}


@pytest.fixture(scope="module")
def measured(entry, tmp_path_factory):
    folder = tmp_path_factory.mktemp("cq_history")
    settle_ns = char.settle(entry["load"]) * 1e9
    path_ramp = char.ramp(char.PATH_SLEW_NS) * 1e9
    lead = char.LEAD * 1e9
    pull = lead + settle_ns + path_ramp                  # the characteriser's ready
    release = pull + settle_ns + path_ramp
    ramp = char.ramp(entry["slew"]) * 1e9
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(ROOT / "tests" / "cases"),
                                     undefined=jinja2.StrictUndefined)
    deck = environment.get_template("cq_history.sp.j2").render(
        models=char.models_file(), process=CORNER.process, temp=CORNER.temp, vdd=CORNER.vdd, half=CORNER.vdd / 2,
        netlists=ROOT / "build" / "extracted", chgtol=char.CHGTOL, path_ramp=path_ramp, ramp=ramp,
        pull=pull, release=release, load=entry["load"], stop=release + ramp + settle_ns)
    (folder / "cq_history.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    run = subprocess.run(["ngspice", "-b", "cq_history.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    output = run.stdout + run.stderr
    (folder / "cq_history.log").write_text(output)
    assert run.returncode == 0, output[-2000:]
    assert not re.search(r"^\s*error", output, re.M | re.I), output[-2000:]
    found = {name.lower(): float(value) for name, value in re.findall(r"^(\w+)\s+=\s+([-+0-9.eE]+)", output, re.M)}
    for name in ("s2_after_cq", "s2_pulled", "d_contended", "d_after_cq"):
        assert name in found, f"ngspice printed no {name}"
    return found


def test_the_second_history_is_what_it_says(measured):
    """SUM_N of x2 was high after its C-Q rise and low once A had pulled it."""
    assert measured["s2_after_cq"] > 0.9 * CORNER.vdd
    assert measured["s2_pulled"] < 0.3


def test_liberty_covers_contention_since_reset(entry, measured):
    """The characteriser's own history, which it simulates for this entry."""
    assert entry["delay"] >= (1 - SHORT) * measured["d_contended"] * 1e9


# A listed miss (signoff/pending, ocftl-project:char:window_history): the
# characteriser reaches the window only through contention since reset, and
# after a C-Q rise this entry took 5.0% longer than the Liberty in the run
# that first ran this test (714.0 against 680.0 ps).
@pytest.mark.xfail(strict=True, reason="the Liberty's window arc leaves out the history after a C-Q rise")
def test_liberty_covers_the_history_after_a_cq_rise(entry, measured):
    assert entry["delay"] >= (1 - SHORT) * measured["d_after_cq"] * 1e9
