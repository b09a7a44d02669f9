"""Schematic netlists of ocftl_inv_1 and ocftl_clkinv_2 (architecture 1.1, 1.4, 3).

Runs cells/netlist.sh (xschem with the kit's xschemrc) on a copy of the cell
folders in a temporary directory, with HOME set to an empty folder as in CI,
then parses the .subckt and checks ports, devices, models, sizes and terminals.
"""
import concurrent.futures
import os
import re
import shlex
import shutil
import subprocess
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
NETLIST_SH = REPO / "cells" / "netlist.sh"

PFET = "sky130_fd_pr__pfet_01v8"
NFET = "sky130_fd_pr__nfet_01v8"
SNFET = "sky130_fd_pr__special_nfet_01v8"

# name: (model, W, drain, gate, source, body); L = 0.15 everywhere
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
}
CELLS = sorted(EXPECTED)


class NetlistError(ValueError):
    pass


def parse_subckt(text, name):
    """Return (ports, {device: dict}) of .subckt NAME in a SPICE netlist.

    Device lines are X lines with four terminals (d g s b), a model and
    key=value parameters; anything else inside the subckt raises NetlistError.
    """
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any card")
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    ports = None
    devices = {}
    inside = False
    for line in lines:
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        low = s.lower()
        if low.startswith(".subckt"):
            tok = s.split()
            if len(tok) >= 2 and tok[1] == name:
                if ports is not None:
                    raise NetlistError(f"two .subckt {name}")
                ports = tok[2:]
                inside = True
            continue
        if low.startswith(".ends"):
            inside = False
            continue
        if not inside:
            continue
        if not s[0] in "xX":
            raise NetlistError(f"unexpected card in subckt: {s!r}")
        try:
            tok = shlex.split(s)
        except ValueError as exc:
            raise NetlistError(f"cannot tokenise {s!r}: {exc}") from exc
        if len(tok) < 6 or any("=" in t for t in tok[:6]):
            raise NetlistError(f"device card without 4 terminals and a model: {s!r}")
        params = {}
        for t in tok[6:]:
            if "=" not in t:
                raise NetlistError(f"bad parameter {t!r} in {s!r}")
            k, v = t.split("=", 1)
            params[k.lower()] = v
        inst = tok[0][1:]  # strip the X spice prefix
        if inst in devices:
            raise NetlistError(f"duplicate device {inst}")
        devices[inst] = {
            "d": tok[1], "g": tok[2], "s": tok[3], "b": tok[4],
            "model": tok[5], "params": params,
        }
    if ports is None:
        raise NetlistError(f"no .subckt {name}")
    if inside:
        raise NetlistError(f".subckt {name} has no .ends")
    return ports, devices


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
    home = tmp_path_factory.mktemp("empty_home")  # CI runs with an empty HOME
    out = {}
    for name in CELLS:
        copy_cell(work, name)
        r = run_netlist(work, name, home)
        assert r.returncode == 0, f"netlist.sh {name} failed:\n{r.stdout}\n{r.stderr}"
        path = work / "build" / "xschem" / f"{name}.spice"
        assert path.is_file(), f"no {path}"
        out[name] = path.read_text()
    assert (home / ".xschem").is_dir(), "netlist.sh did not create $HOME/.xschem"
    return out


@pytest.mark.parametrize("name", CELLS)
def test_subckt_ports(netlists, name):
    ports, _ = parse_subckt(netlists[name], name)
    assert ports == EXPECTED[name]["ports"]


@pytest.mark.parametrize("name", CELLS)
def test_devices(netlists, name):
    _, devs = parse_subckt(netlists[name], name)
    exp = EXPECTED[name]["devices"]
    assert set(devs) == set(exp)
    for inst, (model, w, d, g, s, b) in exp.items():
        dev = devs[inst]
        got = (dev["model"], dev["d"], dev["g"], dev["s"], dev["b"])
        assert got == (model, d, g, s, b), f"{name}.{inst}"
        p = dev["params"]
        assert float(p["w"]) == pytest.approx(w), f"{name}.{inst} W"
        assert float(p["l"]) == pytest.approx(0.15), f"{name}.{inst} L"
        assert int(p.get("nf", "1")) == 1, f"{name}.{inst} nf"
        assert int(p.get("m", "1")) == 1, f"{name}.{inst} m"


@pytest.mark.parametrize("name", CELLS)
def test_nets(netlists, name):
    ports, devs = parse_subckt(netlists[name], name)
    nets = {dev[t] for dev in devs.values() for t in "dgsb"}
    assert nets == set(ports) | EXPECTED[name]["internal"]


@pytest.mark.parametrize("name", CELLS)
def test_device_rules(netlists, name):
    """Bodies on VPB/VNB; nfets below 0.42 um use the special_nfet model."""
    _, devs = parse_subckt(netlists[name], name)
    for inst, dev in devs.items():
        w = float(dev["params"]["w"])
        if dev["model"] == PFET:
            assert dev["b"] == "VPB", inst
        else:
            assert dev["model"] in (NFET, SNFET), inst
            assert dev["b"] == "VNB", inst
            want = SNFET if w < 0.42 else NFET
            assert dev["model"] == want, f"{inst} W={w}"


def test_t2_is_pfet(netlists):
    _, devs = parse_subckt(netlists["ocftl_inv_1"], "ocftl_inv_1")
    t2 = devs["T2"]
    assert t2["model"] == PFET
    assert (t2["g"], t2["d"], t2["s"], t2["b"]) == ("Y", "X", "CLKB", "VPB")


def test_parallel_runs(tmp_path):
    """Make runs cells in parallel: concurrent runs must all succeed."""
    home = tmp_path / "home"
    home.mkdir()
    for name in CELLS:
        copy_cell(tmp_path, name)
    jobs = CELLS * 4
    with concurrent.futures.ThreadPoolExecutor(len(jobs)) as pool:
        results = list(pool.map(lambda n: run_netlist(tmp_path, n, home), jobs))
    for name, r in zip(jobs, results):
        assert r.returncode == 0, f"{name}:\n{r.stderr}"
    for name in CELLS:
        text = (tmp_path / "build" / "xschem" / f"{name}.spice").read_text()
        assert parse_subckt(text, name)[0] == EXPECTED[name]["ports"]


def _garble_brace(text):
    # an instance line with an unterminated '{' swallows the lines after it
    return text.replace("C {sky130_fd_pr/pfet_01v8.sym}", "C {sky130_fd_pr/pfet_01v8.sym", 1)


def _garble_line(text):
    lines = text.splitlines(keepends=True)
    i = next(k for k, l in enumerate(lines) if l.startswith("C {devices/iopin.sym}"))
    lines.insert(i, "C {sky130_fd_pr/nfet_01v8.sym 100 -100 @@ garbled\n")
    return "".join(lines)


def _missing_symbol(text):
    return text.replace("sky130_fd_pr/nfet_01v8.sym", "sky130_fd_pr/nfet_01v8_nosuch.sym", 1)


@pytest.mark.parametrize("garble", [_garble_brace, _garble_line, _missing_symbol])
def test_garbled_schematic_fails(tmp_path, garble):
    """xschem 3.4.7 still writes a netlist from a broken .sch, either exiting
    10 (garbled line: symbol/schematic pin mismatch) or exiting 0 with the
    unreadable instance silently dropped (unbalanced brace, missing symbol),
    which only its log shows. netlist.sh must fail and leave no netlist."""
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
    out.write_text("stale\n")  # a stale netlist must not survive a failed run
    r = run_netlist(tmp_path, name, home)
    assert r.returncode != 0, r.stdout + r.stderr
    assert not out.exists()
    assert re.search(r"xschem (exited with status \d+|reported load or netlist problems)",
                     r.stderr), r.stderr


def test_parser_rejects_garbage():
    with pytest.raises(NetlistError):
        parse_subckt("* nothing here\n.end\n", "ocftl_inv_1")
    with pytest.raises(NetlistError):
        parse_subckt(".subckt ocftl_inv_1 A Y\nXT1 A Y sky130_fd_pr__pfet_01v8 W=1\n.ends\n",
                     "ocftl_inv_1")
    with pytest.raises(NetlistError):
        parse_subckt(".subckt ocftl_inv_1 A Y\nXT1 Y A A A sky130_fd_pr__pfet_01v8 W=1\n",
                     "ocftl_inv_1")
