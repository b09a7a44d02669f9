# ---------------------------------------------------------------------------
# test_schematics.py  xschem netlists of the cells
# ---------------------------------------------------------------------------
import concurrent.futures
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from ocftl.netlist import NetlistError, parse_subckt

REPO = Path(__file__).resolve().parents[1]
NETLIST_SH = REPO / "cells" / "netlist.sh"

PFET = "sky130_fd_pr__pfet_01v8"
NFET = "sky130_fd_pr__nfet_01v8"
SNFET = "sky130_fd_pr__special_nfet_01v8"

# model, W, drain, gate, source, body (L is 0.15)
EXPECTED = {
    "ocftl_inv_1": {
        "ports": ["A", "CLK", "CLKB", "VGND", "VNB", "VPB", "VPWR", "Y"],
        "internal": {"P", "X"},
        "devices": {
            "T1": (PFET, 0.65, "P", "CLK", "VPWR", "VPB"),
            "T3": (PFET, 0.65, "Y", "X", "P", "VPB"),
            "T2": (PFET, 0.42, "X", "Y", "CLKB", "VPB"),
            "T4": (SNFET, 0.36, "X", "CLK", "VGND", "VNB"),
            "T6": (SNFET, 0.36, "Y", "CLK", "VGND", "VNB"),
            "T5": (NFET, 0.65, "Y", "A", "VGND", "VNB"),
        },
    },
    "ocftl_carryb_1": {
        "ports": ["A", "B", "C", "CLK", "CLKB", "VGND", "VNB", "VPB", "VPWR", "COUT_N"],
        "internal": {"P", "X", "N1", "N2"},
        "devices": {
            "T1": (PFET, 0.65, "P", "CLK", "VPWR", "VPB"),
            "T3": (PFET, 0.65, "COUT_N", "X", "P", "VPB"),
            "T2": (PFET, 0.42, "X", "COUT_N", "CLKB", "VPB"),
            "T4": (SNFET, 0.36, "X", "CLK", "VGND", "VNB"),
            "T6": (SNFET, 0.36, "COUT_N", "CLK", "VGND", "VNB"),
            "MA1": (NFET, 0.65, "COUT_N", "A", "N1", "VNB"),
            "MB1": (NFET, 0.65, "N1", "B", "VGND", "VNB"),
            "MC1": (NFET, 0.65, "COUT_N", "C", "N2", "VNB"),
            "MA2": (NFET, 0.65, "N2", "A", "VGND", "VNB"),
            "MB2": (NFET, 0.65, "N2", "B", "VGND", "VNB"),
        },
    },
    "ocftl_sumb_1": {
        "ports": ["A", "B", "C", "K_N", "CLK", "CLKB", "VGND", "VNB", "VPB", "VPWR", "SUM_N"],
        "internal": {"P", "X", "M", "S1", "S2"},
        "devices": {
            "T1": (PFET, 0.42, "P", "CLK", "VPWR", "VPB"),
            "T3": (PFET, 0.42, "SUM_N", "X", "P", "VPB"),
            "T2": (PFET, 0.42, "X", "SUM_N", "CLKB", "VPB"),
            "T4": (SNFET, 0.36, "X", "CLK", "VGND", "VNB"),
            "T6": (SNFET, 0.36, "SUM_N", "CLK", "VGND", "VNB"),
            "MK": (NFET, 0.65, "SUM_N", "K_N", "M", "VNB"),
            "MA1": (NFET, 0.65, "M", "A", "VGND", "VNB"),
            "MB1": (NFET, 0.65, "M", "B", "VGND", "VNB"),
            "MC1": (NFET, 0.65, "M", "C", "VGND", "VNB"),
            "MA2": (NFET, 0.65, "SUM_N", "A", "S1", "VNB"),
            "MB2": (NFET, 0.65, "S1", "B", "S2", "VNB"),
            "MC2": (NFET, 0.65, "S2", "C", "VGND", "VNB"),
        },
    },
    "ocftl_fa_1": {
        "ports": ["A", "B", "CIN", "CLK", "CLKB", "VGND", "VNB", "VPB", "VPWR", "COUT", "SUM"],
        "internal": {"PC", "XC", "N1", "N2", "PS", "XS", "M", "S1", "S2", "COUT_N", "SUM_N"},
        "devices": {
            "T1C": (PFET, 0.65, "PC", "CLK", "VPWR", "VPB"),
            "T3C": (PFET, 0.65, "COUT_N", "XC", "PC", "VPB"),
            "T2C": (PFET, 0.42, "XC", "COUT_N", "CLKB", "VPB"),
            "T4C": (SNFET, 0.36, "XC", "CLK", "VGND", "VNB"),
            "T6C": (SNFET, 0.36, "COUT_N", "CLK", "VGND", "VNB"),
            "MA1": (NFET, 0.65, "COUT_N", "A", "N1", "VNB"),
            "MB1": (NFET, 0.65, "N1", "B", "VGND", "VNB"),
            "MC1": (NFET, 0.65, "COUT_N", "CIN", "N2", "VNB"),
            "MA2": (NFET, 0.65, "N2", "A", "VGND", "VNB"),
            "MB2": (NFET, 0.65, "N2", "B", "VGND", "VNB"),
            "T1S": (PFET, 0.42, "PS", "CLK", "VPWR", "VPB"),
            "T3S": (PFET, 0.42, "SUM_N", "XS", "PS", "VPB"),
            "T2S": (PFET, 0.42, "XS", "SUM_N", "CLKB", "VPB"),
            "T4S": (SNFET, 0.36, "XS", "CLK", "VGND", "VNB"),
            "T6S": (SNFET, 0.36, "SUM_N", "CLK", "VGND", "VNB"),
            "MK": (NFET, 0.65, "SUM_N", "COUT_N", "M", "VNB"),
            "MA3": (NFET, 0.65, "M", "A", "VGND", "VNB"),
            "MB3": (NFET, 0.65, "M", "B", "VGND", "VNB"),
            "MC3": (NFET, 0.65, "M", "CIN", "VGND", "VNB"),
            "MA4": (NFET, 0.65, "SUM_N", "A", "S1", "VNB"),
            "MB4": (NFET, 0.65, "S1", "B", "S2", "VNB"),
            "MC4": (NFET, 0.65, "S2", "CIN", "VGND", "VNB"),
            "MPC": (PFET, 0.65, "COUT", "COUT_N", "VPWR", "VPB"),
            "MNC": (NFET, 0.42, "COUT", "COUT_N", "VGND", "VNB"),
            "MPS": (PFET, 0.65, "SUM", "SUM_N", "VPWR", "VPB"),
            "MNS": (NFET, 0.42, "SUM", "SUM_N", "VGND", "VNB"),
        },
    },
    "ocftl_clkinv_2": {
        "ports": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
        "internal": set(),
        "devices": {
            "P1": (PFET, 0.65, "Y", "A", "VPWR", "VPB"),
            "P2": (PFET, 0.65, "Y", "A", "VPWR", "VPB"),
            "P3": (PFET, 0.65, "Y", "A", "VPWR", "VPB"),
            "N1": (NFET, 0.65, "Y", "A", "VGND", "VNB"),
            "N2": (NFET, 0.65, "Y", "A", "VGND", "VNB"),
            "N3": (NFET, 0.65, "Y", "A", "VGND", "VNB"),
        },
    },
    "ocftl_ha_1": {
        "ports": ["A", "B", "CLK", "CLKB", "VGND", "VNB", "VPB", "VPWR", "COUT", "SUM"],
        "internal": {"PC", "XC", "N1", "PS", "XS", "M", "K_N", "SUM_N"},
        "devices": {
            "T1C": (PFET, 0.42, "PC", "CLK", "VPWR", "VPB"),
            "T3C": (PFET, 0.42, "K_N", "XC", "PC", "VPB"),
            "T2C": (PFET, 0.42, "XC", "K_N", "CLKB", "VPB"),
            "T4C": (SNFET, 0.36, "XC", "CLK", "VGND", "VNB"),
            "T6C": (SNFET, 0.36, "K_N", "CLK", "VGND", "VNB"),
            "MA1": (NFET, 0.65, "K_N", "A", "N1", "VNB"),
            "MB1": (NFET, 0.65, "N1", "B", "VGND", "VNB"),
            "T1S": (PFET, 0.42, "PS", "CLK", "VPWR", "VPB"),
            "T3S": (PFET, 0.42, "SUM_N", "XS", "PS", "VPB"),
            "T2S": (PFET, 0.42, "XS", "SUM_N", "CLKB", "VPB"),
            "T4S": (SNFET, 0.36, "XS", "CLK", "VGND", "VNB"),
            "T6S": (SNFET, 0.36, "SUM_N", "CLK", "VGND", "VNB"),
            "MK": (NFET, 0.65, "SUM_N", "K_N", "M", "VNB"),
            "MA2": (NFET, 0.65, "M", "A", "VGND", "VNB"),
            "MB2": (NFET, 0.65, "M", "B", "VGND", "VNB"),
            "MPC": (PFET, 0.65, "COUT", "K_N", "VPWR", "VPB"),
            "MNC": (NFET, 0.42, "COUT", "K_N", "VGND", "VNB"),
            "MPS": (PFET, 0.65, "SUM", "SUM_N", "VPWR", "VPB"),
            "MNS": (NFET, 0.42, "SUM", "SUM_N", "VGND", "VNB"),
        },
    },
}

# ocftl_fa_2: the stages of ocftl_fa_1, each output inverter in two fingers
EXPECTED["ocftl_fa_2"] = {
    "ports": EXPECTED["ocftl_fa_1"]["ports"],
    "internal": EXPECTED["ocftl_fa_1"]["internal"],
    "devices": {name: device for name, device in EXPECTED["ocftl_fa_1"]["devices"].items()
                if name not in ("MPC", "MNC", "MPS", "MNS")}
    | {f"{name}{finger}": EXPECTED["ocftl_fa_1"]["devices"][name]
       for name in ("MPC", "MNC", "MPS", "MNS") for finger in (1, 2)},
}
CELLS = sorted(EXPECTED)


# ===========================================================================
# Netlist runs
# ===========================================================================
def run_netlist(workdir, name, home):
    env = dict(os.environ, HOME=str(home))
    return subprocess.run(
        ["bash", str(NETLIST_SH), name], cwd=workdir, env=env,
        capture_output=True, text=True, timeout=120,
    )


def copy_cell(dst_root, name):
    dst = dst_root / "cells" / name
    dst.mkdir(parents=True, exist_ok=True)
    for ext in (".sch", ".sym"):
        shutil.copy(REPO / "cells" / name / f"{name}{ext}", dst)
    return dst


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    assert shutil.which("xschem"), "xschem not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT not set"
    work = tmp_path_factory.mktemp("xschem_work")
    home = tmp_path_factory.mktemp("empty_home")  # as in CI
    out = {}
    for name in CELLS:
        copy_cell(work, name)
        result = run_netlist(work, name, home)
        assert result.returncode == 0, \
            f"netlist.sh {name} failed:\n{result.stdout}\n{result.stderr}"
        path = work / "build" / "xschem" / f"{name}.spice"
        assert path.is_file(), f"no {path}"
        out[name] = path.read_text()
    assert (home / ".xschem").is_dir(), "netlist.sh did not create $HOME/.xschem"
    return out


# ===========================================================================
# Cells
# ===========================================================================
@pytest.mark.parametrize("name", CELLS)
def test_subckt_ports(netlists, name):
    ports, _ = parse_subckt(netlists[name], name)
    assert ports == EXPECTED[name]["ports"]


@pytest.mark.parametrize("name", CELLS)
def test_devices(netlists, name):
    _, devices = parse_subckt(netlists[name], name)
    expected = EXPECTED[name]["devices"]
    assert set(devices) == set(expected)
    for instance, (model, w, d, g, s, b) in expected.items():
        device = devices[instance]
        got = (device["model"], device["d"], device["g"], device["s"], device["b"])
        assert got == (model, d, g, s, b), f"{name}.{instance}"
        params = device["params"]
        assert float(params["w"]) == pytest.approx(w), f"{name}.{instance} W"
        assert float(params["l"]) == pytest.approx(0.15), f"{name}.{instance} L"
        assert int(params.get("nf", "1")) == 1, f"{name}.{instance} nf"
        assert int(params.get("m", "1")) == 1, f"{name}.{instance} m"


@pytest.mark.parametrize("name", CELLS)
def test_nets(netlists, name):
    ports, devices = parse_subckt(netlists[name], name)
    nets = {device[t] for device in devices.values() for t in "dgsb"}
    assert nets == set(ports) | EXPECTED[name]["internal"]


@pytest.mark.parametrize("name", CELLS)
def test_device_rules(netlists, name):
    """Bodies on VPB/VNB; nfets below 0.42 um use the special_nfet model."""
    _, devices = parse_subckt(netlists[name], name)
    for instance, device in devices.items():
        w = float(device["params"]["w"])
        if device["model"] == PFET:
            assert device["b"] == "VPB", instance
        else:
            assert device["model"] in (NFET, SNFET), instance
            assert device["b"] == "VNB", instance
            want = SNFET if w < 0.42 else NFET
            assert device["model"] == want, f"{instance} W={w}"


def test_t2_is_pfet(netlists):
    _, devices = parse_subckt(netlists["ocftl_inv_1"], "ocftl_inv_1")
    t2 = devices["T2"]
    assert t2["model"] == PFET
    assert (t2["g"], t2["d"], t2["s"], t2["b"]) == ("Y", "X", "CLKB", "VPB")


# ===========================================================================
# Concurrent runs and broken input
# ===========================================================================
def test_parallel_runs(tmp_path):
    """Concurrent runs, as under make -j, must all succeed."""
    home = tmp_path / "home"
    home.mkdir()
    for name in CELLS:
        copy_cell(tmp_path, name)
    jobs = CELLS * 4
    with concurrent.futures.ThreadPoolExecutor(len(jobs)) as pool:
        results = list(pool.map(lambda name: run_netlist(tmp_path, name, home), jobs))
    for name, result in zip(jobs, results):
        assert result.returncode == 0, f"{name}:\n{result.stderr}"
    for name in CELLS:
        text = (tmp_path / "build" / "xschem" / f"{name}.spice").read_text()
        assert parse_subckt(text, name)[0] == EXPECTED[name]["ports"]


def _garble_brace(text):
    # unterminated brace, which swallows the lines after it
    return text.replace("C {sky130_fd_pr/pfet_01v8.sym}", "C {sky130_fd_pr/pfet_01v8.sym", 1)


def _garble_line(text):
    lines = text.splitlines(keepends=True)
    index = next(number for number, line in enumerate(lines)
                 if line.startswith("C {devices/iopin.sym}"))
    lines.insert(index, "C {sky130_fd_pr/nfet_01v8.sym 100 -100 @@ garbled\n")
    return "".join(lines)


def _missing_symbol(text):
    return text.replace("sky130_fd_pr/nfet_01v8.sym", "sky130_fd_pr/nfet_01v8_nosuch.sym", 1)


@pytest.mark.parametrize("garble", [_garble_brace, _garble_line, _missing_symbol])
def test_garbled_schematic_fails(tmp_path, garble):
    """netlist.sh must fail and leave no netlist for a broken schematic.

    xschem 3.4.7 still writes one, exiting 10 on a garbled line (pin mismatch)
    or 0 with the unreadable instance dropped (unbalanced brace, missing symbol).
    """
    name = "ocftl_inv_1"
    home = tmp_path / "home"
    home.mkdir()
    cell = copy_cell(tmp_path, name)
    sch = cell / f"{name}.sch"
    good = sch.read_text()
    bad = garble(good)
    assert bad != good
    sch.write_text(bad)
    out = tmp_path / "build" / "xschem" / f"{name}.spice"
    out.parent.mkdir(parents=True)
    out.write_text("stale\n")
    result = run_netlist(tmp_path, name, home)
    assert result.returncode != 0, result.stdout + result.stderr
    assert not out.exists()
    assert re.search(r"xschem (exited with status \d+|reported load or netlist problems)",
                     result.stderr), result.stderr


def test_parser_rejects_garbage():
    with pytest.raises(NetlistError):
        parse_subckt("* nothing here\n.end\n", "ocftl_inv_1")
    with pytest.raises(NetlistError):
        parse_subckt(".subckt ocftl_inv_1 A Y\nXT1 A Y sky130_fd_pr__pfet_01v8 W=1\n.ends\n",
                     "ocftl_inv_1")
    with pytest.raises(NetlistError):
        parse_subckt(".subckt ocftl_inv_1 A Y\nXT1 Y A A A sky130_fd_pr__pfet_01v8 W=1\n",
                     "ocftl_inv_1")
