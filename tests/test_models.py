# ---------------------------------------------------------------------------
# test_models.py  device models cut to the devices used
# ---------------------------------------------------------------------------
import pathlib
import shutil
import subprocess

import pytest

from ocftl import models
from ocftl.models import ModelError

ROOT = pathlib.Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")


def netlist(tmp_path, body):
    path = tmp_path / "cell.spice"
    path.write_text(f".subckt cell a b\n{body}\n.ends\n")
    return path


# ===========================================================================
# Devices and sections
# ===========================================================================
def test_devices_of_a_netlist(tmp_path):
    path = netlist(tmp_path, "X0 a b a b sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
                             "X1 a b a b sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15\nC0 a b 1f")
    assert models.devices([path]) == {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__special_nfet_01v8"}


def test_a_netlist_without_kit_devices_fails(tmp_path):
    with pytest.raises(ModelError, match="no kit device"):
        models.devices([netlist(tmp_path, "C0 a b 1f")])
    with pytest.raises(ModelError, match="cannot read"):
        models.devices([tmp_path / "missing.spice"])


def test_continuations_join_past_comments(tmp_path):
    path = tmp_path / "lines.spice"
    path.write_text("* title\n.param\n+ a = 1 ; first\n* between\n+ b = 2\n")
    assert models.statements(path) == [".param a = 1 b = 2"]


def test_a_wrong_kit_or_section_fails(tmp_path):
    with pytest.raises(ModelError, match="nokit"):
        models.library_file("nokit")
    with pytest.raises(ModelError, match="section"):
        models.trimmed("sky130A", "nosection", {"sky130_fd_pr__nfet_01v8"})


def test_a_device_the_section_lacks_fails():
    with pytest.raises(ModelError, match="sky130_fd_pr__nofet_01v8"):
        models.trimmed("sky130A", "tt", {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nofet_01v8"})


def test_the_cut_keeps_only_the_devices_asked_for():
    lines = models.trimmed("sky130A", "ss", {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__special_nfet_01v8"})
    kept = sorted(line.split()[1] for line in lines if line.lower().startswith(".subckt"))
    assert kept == ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__special_nfet_01v8"]


# ===========================================================================
# Against the whole library
# ===========================================================================
@needs_ngspice
def test_the_cut_gives_the_operating_point_of_the_whole_library(tmp_path):
    cell = EXTRACTED / "ocftl_inv_1.spice"
    cut = models.write("sky130A", "ss", [cell], tmp_path / "cut.spice")
    currents = {}
    for name, line in (("whole", f".lib {models.library_file()} ss"), ("cut", f".include {cut}")):
        deck = tmp_path / f"{name}.sp"
        deck.write_text(f"inverter stage at ss\n{line}\n.temp 100\n.include {cell}\n"
                        "vpwr pwr 0 1.6\nva a 0 1.6\nvclk clk 0 0\nvclkb clkb 0 0\n"
                        "x1 a clk clkb 0 0 pwr pwr y ocftl_inv_1\n"
                        ".control\nop\nprint i(vpwr) i(vclk)\n.endc\n.end\n")
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=300)
        assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
        currents[name] = [line for line in run.stdout.splitlines() if line.strip().startswith("i(")]
    assert len(currents["whole"]) == 2
    assert currents["cut"] == currents["whole"]
