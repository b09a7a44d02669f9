# ---------------------------------------------------------------------------
# test_crosscheck.py  bench figures against a second simulation
# ---------------------------------------------------------------------------
import os
import pathlib
import re
import shutil
import subprocess

import pytest

from ocftl import benchpost, cells, waves

ROOT = pathlib.Path(__file__).resolve().parents[1]
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "sky130A/libs.tech/combined/sky130.lib.spice"
KIT_CELLS = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
EXTRACTED = [ROOT / "build/extracted" / f"{cell}.spice" for cell in ("ocftl_inv_1", "ocftl_clkinv_2")]
ADDER_CELLS = ["ocftl_carryb_1", "ocftl_sumb_1", "ocftl_fa_1", "ocftl_fa_2", "ocftl_ha_1"]
VDD = 1.8


def adder_netlist(cell):
    # Until the adder cells are drawn their schematic netlists stand in. Both
    # simulations of a comparison read the same netlist, so it holds either way.
    extracted = ROOT / "build/extracted" / f"{cell}.spice"
    return extracted if extracted.is_file() else ROOT / "build/xschem" / f"{cell}.spice"


def header(corner="tt_025C_1v80"):
    netlists = [KIT_CELLS, *EXTRACTED, *(adder_netlist(cell) for cell in ADDER_CELLS)]
    missing = [str(path) for path in [MODELS, *netlists] if not path.is_file()]
    if missing:
        pytest.fail(f"missing inputs (run make library first): {missing}")
    found = cells.corner(corner)
    lines = ["* cross-check", f".lib {MODELS} {found.process}", f".temp {found.temp:g}", f".param vdd={found.vdd:g}",
             ".option seed=1"]
    lines += [f".include {path}" for path in netlists]
    return "\n".join(lines) + "\n"


def start(folder, body, corner="tt_025C_1v80"):
    """An ngspice batch run of the header and a body, in its own folder, one thread."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(header(corner) + body)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    return subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)


def finish(process):
    try:
        log, _ = process.communicate(timeout=600)
    except subprocess.TimeoutExpired:
        process.kill()
        pytest.fail("ngspice ran past 600 s")
    if process.returncode != 0 or re.search(r"^Error|fatal", log, re.M | re.I):
        pytest.fail(f"ngspice failed:\n{log[-3000:]}")
    return log


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Every deck of this module, run at once: name -> (folder, log)."""
    root = tmp_path_factory.mktemp("crosscheck")
    bodies = {"levels": bench_body("levels"), "ideal": IDEAL_LEVELS, "window": window_body(),
              "adder": ADDER_BITS}
    started = {name: (root / name, start(root / name, body)) for name, body in bodies.items()}
    return {name: (folder, finish(process)) for name, (folder, process) in started.items()}


def bench_body(name):
    """A sign-off deck without its title line, with the shared include made absolute."""
    text = (ROOT / "benches" / f"{name}.sp").read_text().split("\n", 1)[1]
    return text.replace(".include benches/", f".include {ROOT}/benches/")


def measured(log, name):
    found = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", log, re.M)
    if not found:
        pytest.fail(f"no measure {name} in the ngspice output")
    return float(found.group(1))


# Ideal clocks: X is reset to 0, then CLKB stays low for 5 ns, so each
# contended stage reaches its settled ratioed level. An operating point is
# no substitute, because a pfet T2 cannot pull X below its threshold there.
# The adder stages have the bench's weakest pull-downs.
IDEAL_LEVELS = """
VPWR  VPWR  0  {vdd}
VGND  VGND  0  0
VCLK  CLK   0  PULSE({vdd} 0 1n 50p 50p 10n 20n)
Xdut       VPWR  CLK VGND VGND VGND VPWR VPWR Y  ocftl_inv_1
Xout       Y     CLK VGND VGND VGND VPWR VPWR Z  ocftl_inv_1
Xcarry     VPWR VPWR VGND       CLK VGND VGND VGND VPWR VPWR CARRY  ocftl_carryb_1
Xcarryout  CARRY CLK VGND VGND VGND VPWR VPWR ZC ocftl_inv_1
Xkill      VPWR VPWR VPWR       CLK VGND VGND VGND VPWR VPWR KILL   ocftl_carryb_1
Xsum       VPWR VPWR VPWR KILL  CLK VGND VGND VGND VPWR VPWR SUM    ocftl_sumb_1
Xsumout    SUM   CLK VGND VGND VGND VPWR VPWR ZS ocftl_inv_1
Xfa_sum    VPWR VPWR VPWR       CLK VGND VGND VGND VPWR VPWR COUT1 SUM1 ocftl_fa_1
Xfa_carry  VPWR VPWR VGND       CLK VGND VGND VGND VPWR VPWR COUT2 SUM2 ocftl_fa_1
.tran 20p 6n
.meas tran settled           FIND v(Y)                 AT=5.9n
.meas tran settled_carry     FIND v(CARRY)             AT=5.9n
.meas tran settled_sum       FIND v(SUM)               AT=5.9n
.meas tran settled_fa_carry  FIND v(Xfa_carry.cout_n)  AT=5.9n
.meas tran settled_fa_sum    FIND v(Xfa_sum.sum_n)     AT=5.9n
.end
"""


# ===========================================================================
# VOL: bench maximum after settling against the static contention level
# ===========================================================================
def test_vol_against_operating_point(runs):
    bench, _ = runs["levels"]
    figures = benchpost.levels(waves.read_table(bench / "levels.dat"), VDD)
    _, log = runs["ideal"]

    # the peak after the inputs have settled lies at or a little above the settled level
    for figure, name in (("vol_mv_inv_1", "settled"), ("vol_mv_carryb_1", "settled_carry"),
                         ("vol_mv_sumb_1", "settled_sum"), ("vol_mv_fa_1_carry", "settled_fa_carry"),
                         ("vol_mv_fa_1_sum", "settled_fa_sum")):
        settled = measured(log, name)
        assert settled * 1e3 <= figures[figure] <= settled * 1e3 * 1.3, figure


def window_body():
    return bench_body("window").replace(".control", """
.meas tran window TRIG v(CLK) VAL='vdd/2' FALL=1 TARG v(CLKB) VAL='vdd/2' RISE=1
.meas tran cq     TRIG v(CLK) VAL='vdd/2' FALL=1 TARG v(YCQ)  VAL='vdd/2' RISE=1
.meas tran cq_carryb TRIG v(CLK) VAL='vdd/2' FALL=1 TARG v(YCQ_CARRYB) VAL='vdd/2' RISE=1
.meas tran cq_sumb   TRIG v(CLK) VAL='vdd/2' FALL=1 TARG v(YCQ_SUMB)   VAL='vdd/2' RISE=1
.meas tran cq_cout_n TRIG v(CLK) VAL='vdd/2' FALL=1 TARG v(xcq_fa.cout_n) VAL='vdd/2' RISE=1
.meas tran cq_sum_n  TRIG v(CLK) VAL='vdd/2' FALL=1 TARG v(xcq_fa.sum_n)  VAL='vdd/2' RISE=1
.meas tran lap    TRIG v(CLK) VAL='vdd/2' RISE=1 TARG v(CLKB) VAL='vdd/2' FALL=1
.control""", 1)


# ===========================================================================
# Window: post-processing against ngspice's own measures on the same run
# ===========================================================================
def test_window_against_ngspice_measures(runs):
    folder, log = runs["window"]
    figures = benchpost.window(waves.read_table(folder / "window.dat"), VDD)

    window, overlap = measured(log, "window"), measured(log, "lap")
    cq = max(measured(log, name) for name in ("cq", "cq_carryb", "cq_sumb", "cq_cout_n", "cq_sum_n"))
    assert figures["window_ps"] == pytest.approx(window * 1e12, rel=0.01)
    assert figures["cq_ps"] == pytest.approx(cq * 1e12, rel=0.01)
    assert figures["margin_pct"] == pytest.approx((window - cq) / cq * 100, rel=0.02)
    assert figures["overlap_ps"] == pytest.approx(overlap * 1e12, abs=2)


# Bits 0 and 1 of the alternating adder on ideal clocks, three adds of
# 3 + 0 + 1, 0 + 0 + 0 and 3 + 3 + 0. CLK crosses vdd/2 rising at 3.525,
# 6.525 and 9.525 ns.
ADDER_BITS = """
VPWR  VPWR  0  {vdd}
VADD  VADD  0  {vdd}
VGND  VGND  0  0
VCLK  CLK   0  PULSE({vdd} 0 1n 50p 50p 2.45n 3n)
VCLKB CLKB  0  PULSE(0 {vdd} 2n 50p 50p 1.475n 3n)
VC0   C0    0  PWL(0 {vdd} 3.8n {vdd} 3.85n 0)
VA0   A0    0  PWL(0 {vdd} 3.8n {vdd} 3.85n 0 6.8n 0 6.85n {vdd})
VB0   B0    0  PWL(0 0 6.8n 0 6.85n {vdd})
VA1   A1_N  0  PWL(0 0 3.8n 0 3.85n {vdd} 6.8n {vdd} 6.85n 0)
VB1   B1_N  0  PWL(0 {vdd} 6.8n {vdd} 6.85n 0)
Xcarry0  A0   B0   C0          CLK CLKB VGND VGND VADD VADD C1_N ocftl_carryb_1
Xsum0    A0   B0   C0   C1_N   CLK CLKB VGND VGND VADD VADD S0_N ocftl_sumb_1
Xcarry1  A1_N B1_N C1_N        CLK CLKB VGND VGND VADD VADD C2   ocftl_carryb_1
Xsum1    A1_N B1_N C1_N C2     CLK CLKB VGND VGND VADD VADD S1   ocftl_sumb_1
.tran 5p 9.7n
.meas tran q1 INTEG i(VADD) FROM=0      TO=3.525n
.meas tran q2 INTEG i(VADD) FROM=3.525n TO=6.525n
.meas tran q3 INTEG i(VADD) FROM=6.525n TO=9.525n
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata adder.dat v(CLK) i(VADD)
quit
.endc
.end
"""


# ===========================================================================
# Adder energy: post-processing against ngspice's own integral
# ===========================================================================
def test_adder_energy_against_ngspice_integral(runs):
    folder, log = runs["adder"]
    data = waves.read_table(folder / "adder.dat")
    energies = benchpost.supply_energy(data["time"], data["v(clk)"], data["i(vadd)"], VDD)

    assert len(energies) == 3
    for energy, name in zip(energies, ("q1", "q2", "q3")):
        assert energy == pytest.approx(-VDD * measured(log, name), rel=0.02)
