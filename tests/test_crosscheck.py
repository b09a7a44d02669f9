# ---------------------------------------------------------------------------
# test_crosscheck.py  bench figures against a second simulation
# ---------------------------------------------------------------------------
import os
import pathlib
import re
import shutil
import subprocess

import pytest

from ocftl import benchpost, waves

ROOT = pathlib.Path(__file__).resolve().parents[1]
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "sky130A/libs.tech/combined/sky130.lib.spice"
KIT_CELLS = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
EXTRACTED = [ROOT / "build/extracted" / f"{cell}.spice" for cell in ("ocftl_inv_1", "ocftl_clkinv_2")]
VDD = 1.8


def header():
    missing = [str(path) for path in [MODELS, KIT_CELLS, *EXTRACTED] if not path.is_file()]
    if missing:
        pytest.fail(f"missing inputs (run make library first): {missing}")
    lines = ["* cross-check", f".lib {MODELS} tt", ".temp 25", f".param vdd={VDD}",
             ".option seed=1"]
    lines += [f".include {path}" for path in [KIT_CELLS, *EXTRACTED]]
    return "\n".join(lines) + "\n"


def simulate(tmp_path, body):
    deck = tmp_path / "run.sp"
    deck.write_text(header() + body)
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True,
                            text=True, timeout=600)
    log = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^Error|fatal", log, re.M | re.I):
        pytest.fail(f"ngspice failed:\n{log[-3000:]}")
    return log


def bench_body(name):
    """A sign-off deck without its title line, with the shared include made absolute."""
    text = (ROOT / "benches" / f"{name}.sp").read_text().split("\n", 1)[1]
    return text.replace(".include benches/", f".include {ROOT}/benches/")


def measured(log, name):
    found = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", log, re.M)
    if not found:
        pytest.fail(f"no measure {name} in the ngspice output")
    return float(found.group(1))


# ===========================================================================
# VOL: bench maximum after settling against the static contention level
# ===========================================================================
def test_vol_against_operating_point(tmp_path):
    bench = tmp_path / "bench"
    bench.mkdir()
    simulate(bench, bench_body("levels"))
    figures = benchpost.levels(waves.read_table(bench / "levels.dat"), VDD)

    # Ideal clocks: X is reset to 0, then CLKB stays low for 5 ns, so the
    # contended stage reaches its settled ratioed level. An operating point is
    # no substitute, because a pfet T2 cannot pull X below its threshold there.
    ideal = tmp_path / "ideal"
    ideal.mkdir()
    log = simulate(ideal, """
VPWR  VPWR  0  {vdd}
VGND  VGND  0  0
VCLK  CLK   0  PULSE({vdd} 0 1n 50p 50p 10n 20n)
Xdut  VPWR  CLK VGND VGND VGND VPWR VPWR Y  ocftl_inv_1
Xout  Y     CLK VGND VGND VGND VPWR VPWR Z  ocftl_inv_1
.tran 5p 6n
.meas tran settled FIND v(Y) AT=5.9n
.end
""")
    settled = measured(log, "settled")

    # the peak after CLK has settled lies at or a little above the settled level
    assert settled * 1e3 <= figures["vol_mv_inv_1"] <= settled * 1e3 * 1.3


# ===========================================================================
# Window: post-processing against ngspice's own measures on the same run
# ===========================================================================
def test_window_against_ngspice_measures(tmp_path):
    body = bench_body("window").replace(".control", """
.meas tran window TRIG v(CLK) VAL='vdd/2' FALL=1 TARG v(CLKB) VAL='vdd/2' RISE=1
.meas tran cq     TRIG v(CLK) VAL='vdd/2' FALL=1 TARG v(YCQ)  VAL='vdd/2' RISE=1
.meas tran lap    TRIG v(CLK) VAL='vdd/2' RISE=1 TARG v(CLKB) VAL='vdd/2' FALL=1
.control""", 1)
    log = simulate(tmp_path, body)
    figures = benchpost.window(waves.read_table(tmp_path / "window.dat"), VDD)

    window, cq, overlap = (measured(log, name) for name in ("window", "cq", "lap"))
    assert figures["window_ps"] == pytest.approx(window * 1e12, rel=0.01)
    assert figures["cq_ps"] == pytest.approx(cq * 1e12, rel=0.01)
    assert figures["margin_pct"] == pytest.approx((window - cq) / cq * 100, rel=0.02)
    assert figures["overlap_ps"] == pytest.approx(overlap * 1e12, abs=2)
