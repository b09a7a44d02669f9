# ---------------------------------------------------------------------------
# test_rules.py  layout rule table generator and reader
# ---------------------------------------------------------------------------
import importlib.util
import os
import random
import shutil
import subprocess
import sys

import pytest

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GEN = os.path.join(ROOT, "layout", "gen_rules.py")
TABLE = os.path.join(ROOT, "layout", "rules.tsv")
TCL = os.path.join(ROOT, "layout", "rules.tcl")

_spec = importlib.util.spec_from_file_location("gen_rules", GEN)
gen = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(gen)

# sky130_fd_sc_hd__inv_1 in table order
KIT = {
    "cell_height": 2.72, "site_width": 0.46,
    "nwell_bottom": 1.305, "nwell_top": 2.91, "nwell_side": 0.19,
    "pwell_bottom": -0.085, "pwell_top": 1.015,
    "nsdm_bottom": -0.19, "nsdm_top": 1.015,
    "psdm_bottom": 1.355, "psdm_top": 2.91,
    "hvtp_bottom": 1.25, "hvtp_top": 2.72,
    "npc_bottom": 0.975, "npc_top": 1.345,
    "areaid_bottom": 0.0, "areaid_top": 2.72,
    "met1_rail_half": 0.24, "li_rail_half": 0.085,
    "mcon_rail_offset": 0.23, "mcon_rail_pitch": 0.46,
    "ndiff_bottom": 0.235, "pdiff_top": 2.485,
    "nsdm_side": 0.0, "psdm_side": 0.0, "hvtp_side": 0.0,
}
STEP = 0.005  # table grid, and the step just past a limit


# ===========================================================================
# Helpers
# ===========================================================================
def pdk_files():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT must be set to run the kit tests"
    return os.path.join(root, gen.GDS_REL), os.path.join(root, gen.MAG_REL)


def read_table(path):
    """Return ([comment lines], header fields, {name: value string}, [names in order])."""
    comments, header, rows, order = [], None, {}, []
    with open(path) as f:
        for line in f.read().splitlines():
            if line.startswith("#"):
                comments.append(line)
                continue
            fields = line.split("\t")
            if header is None:
                header = fields
                continue
            assert len(fields) == 4, line
            rows[fields[0]] = fields[1]
            order.append(fields[0])
    return comments, header, rows, order


def run(gds, mag, out):
    """Run the generator in-process; return (exit code, stderr text)."""
    import contextlib
    import io

    err = io.StringIO()
    with contextlib.redirect_stderr(err), contextlib.redirect_stdout(io.StringIO()):
        rc = gen.main(["--gds", str(gds), "--mag", str(mag), "--out", str(out)])
    return rc, err.getvalue()


# ===========================================================================
# Drawn cells
# ===========================================================================
def um(x):
    return int(round(x * 1000))


def build(tmp_path, values, omit=(), extra=(), cell=gen.CELL, magscale=(1, 2),
          mag_text=None, tag="c"):
    """Write tmp_path/<tag>.gds and .mag whose measured values are `values`.

    omit names GDS layers (gen.LAYERS keys) or "pwell" to leave out, and extra
    adds (layer name, (x1, y1, x2, y2) um) shapes to the GDS.
    """
    height, width = values["cell_height"], 3 * values["site_width"]
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)

    def box(name, x1, y1, x2, y2):
        if name in omit:
            return
        index = layout.layer(*gen.LAYERS[name])
        top.shapes(index).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))

    # GDS
    box("prBoundary", 0, 0, width, height)
    box("areaid.standardc", 0, values["areaid_bottom"], width, values["areaid_top"])
    for layer in ("nwell", "nsdm", "psdm", "hvtp"):
        side = values[layer + "_side"]
        box(layer, -side, values[layer + "_bottom"], width + side, values[layer + "_top"])
    box("npc", 0, values["npc_bottom"], width, values["npc_top"])
    for y in (0, height):
        half = values["met1_rail_half"]
        box("met1", 0, y - half, width, y + half)
        half = values["li_rail_half"]
        box("li1", 0, y - half, width, y + half)
        for k in range(3):
            x = values["mcon_rail_offset"] + k * values["mcon_rail_pitch"]
            box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)

    # li1 straps and diffusion
    li_half = values["li_rail_half"]
    box("li1", 0.32, li_half - 0.04, 0.55, 0.905)
    box("li1", 0.34, 1.495, 0.55, height - li_half + 0.04)
    box("diff", 0.34, values["ndiff_bottom"], 1.01, 0.885)
    box("diff", 0.34, 1.485, 1.01, values["pdiff_top"])
    for name, (x1, y1, x2, y2) in extra:
        box(name, x1, y1, x2, y2)
    gds = tmp_path / (tag + ".gds")
    layout.write(str(gds))

    # MAG
    unit = 0.01 * magscale[0] / magscale[1]

    def mag_units(x):
        n = round(x / unit)
        assert abs(n * unit - x) < 1e-9, "value %g not on the MAG grid" % x
        return n

    pwell_bottom = mag_units(values["pwell_bottom"])
    pwell_top = mag_units(values["pwell_top"])
    label = mag_units(0.17)
    lines = ["magic", "tech sky130A"]
    if magscale != (1, 1):
        lines.append("magscale %d %d" % magscale)
    lines.append("timestamp 0")
    if "pwell" not in omit:
        # pwell in two pieces, a label-sized one under the body
        lines += ["<< pwell >>",
                  "rect %d %d %d %d" % (mag_units(0.14), pwell_bottom,
                                        mag_units(0.32), pwell_bottom + label),
                  "rect %d %d %d %d" % (mag_units(0.21), pwell_bottom + label,
                                        mag_units(1.14), pwell_top)]
    lines += ["<< properties >>",
              "string FIXED_BBOX 0 0 %d %d" % (mag_units(width), mag_units(height)),
              "<< end >>"]
    mag = tmp_path / (tag + ".mag")
    mag.write_text(mag_text if mag_text is not None else "\n".join(lines) + "\n")
    return gds, mag


def fmt(x):
    return "%.3f" % x


def with_relations(values, name):
    """Move the relation partners of a changed values[name] so the relations still hold."""
    for a, b, _ in gen.RELATIONS:
        if name == a and values[a] > values[b]:
            values[b] = values[a]
        elif name == b and values[a] > values[b]:
            values[a] = values[b]
    for n, x in values.items():
        if n != name:
            lo, hi, _ = gen.LIMITS[n]
            assert lo - 1e-9 <= x <= hi + 1e-9, "test setup moved %s out of its limit" % n
    return values


# ===========================================================================
# Kit inverter
# ===========================================================================
@pytest.fixture(scope="module")
def kit_run(tmp_path_factory):
    gds, mag = pdk_files()
    out = tmp_path_factory.mktemp("kit") / "rules.tsv"
    rc, err = run(gds, mag, out)
    assert rc == 0, err
    return out


def test_kit_values(kit_run):
    comments, header, rows, order = read_table(kit_run)
    assert order == gen.NAMES == list(KIT)
    assert rows["cell_height"] == "2.720"
    assert rows["nwell_bottom"] == "1.305"
    assert rows["psdm_bottom"] == "1.355"
    assert rows["li_rail_half"] == "0.085"
    assert rows["met1_rail_half"] == "0.240"
    assert (rows["mcon_rail_offset"], rows["mcon_rail_pitch"]) == ("0.230", "0.460")
    assert rows == {n: fmt(x) for n, x in KIT.items()}


def test_table_format(kit_run):
    comments, header, rows, order = read_table(kit_run)
    assert comments and "generated by layout/gen_rules.py" in comments[0].lower()
    assert "do not edit" in comments[0].lower()
    assert "inv_1" in "".join(comments)
    assert header == ["name", "value_um", "layer", "source"]
    for name, value in rows.items():
        n = round(float(value) / STEP)
        assert abs(n * STEP - float(value)) < 1e-9, (name, value)


def test_committed_table_is_fresh(kit_run):
    with open(TABLE) as f:
        committed = f.read()
    assert committed == kit_run.read_text(), \
        "layout/rules.tsv differs from a fresh run: python3 layout/gen_rules.py"


def test_cli_defaults_from_pdk_root(tmp_path):
    """The real command line, with the default --gds/--mag from $PDK_ROOT."""
    out = tmp_path / "rules.tsv"
    p = subprocess.run([sys.executable, GEN, "--out", str(out)],
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    assert out.read_text() == open(TABLE).read()


def test_cli_pdk_root_unset(tmp_path):
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    p = subprocess.run([sys.executable, GEN, "--out", str(tmp_path / "r.tsv")],
                       capture_output=True, text=True, env=env)
    assert p.returncode != 0
    assert "PDK_ROOT is not set" in p.stderr
    assert not (tmp_path / "r.tsv").exists()


def test_cli_fails_on_bad_value(tmp_path):
    """The real command line exits non-zero and writes nothing on a bad value."""
    v = dict(KIT, nwell_bottom=0.995, pwell_top=0.995)
    gds, mag = build(tmp_path, v)
    out = tmp_path / "r.tsv"
    p = subprocess.run([sys.executable, GEN, "--gds", str(gds), "--mag", str(mag),
                        "--out", str(out)], capture_output=True, text=True)
    assert p.returncode == 1
    assert "nwell_bottom" in p.stderr and "outside its limit" in p.stderr
    assert not out.exists()


# ===========================================================================
# Drawn cells and bad input
# ===========================================================================
def test_round_trip_kit_values(tmp_path):
    gds, mag = build(tmp_path, KIT)
    rc, err = run(gds, mag, tmp_path / "r.tsv")
    assert rc == 0, err
    assert read_table(tmp_path / "r.tsv")[2] == {n: fmt(x) for n, x in KIT.items()}


def test_magscale_is_honoured(tmp_path):
    v = dict(KIT, pwell_bottom=-0.09, pwell_top=1.01)
    gds, mag = build(tmp_path, v, magscale=(1, 1))
    rc, err = run(gds, mag, tmp_path / "r.tsv")
    assert rc == 0, err
    rows = read_table(tmp_path / "r.tsv")[2]
    assert (rows["pwell_bottom"], rows["pwell_top"]) == ("-0.090", "1.010")


def test_areaid_when_no_prboundary(tmp_path):
    gds, mag = build(tmp_path, KIT, omit=("prBoundary",))
    rc, err = run(gds, mag, tmp_path / "r.tsv")
    assert rc == 0, err
    assert read_table(tmp_path / "r.tsv")[2]["cell_height"] == "2.720"


@pytest.mark.parametrize("which", ["gds", "mag"])
def test_missing_file(tmp_path, which):
    gds, mag = build(tmp_path, KIT)
    (gds if which == "gds" else mag).unlink()
    rc, err = run(gds, mag, tmp_path / "r.tsv")
    assert rc == 1
    assert "file not found" in err and which.upper() in err
    assert not (tmp_path / "r.tsv").exists()


@pytest.mark.parametrize("which,how", [
    ("gds", "random"), ("gds", "truncated"), ("gds", "empty"), ("gds", "gds-like"),
    ("mag", "random"), ("mag", "truncated"), ("mag", "bad-rect"),
])
def test_garbled_file(tmp_path, which, how):
    gds, mag = build(tmp_path, KIT)
    target = gds if which == "gds" else mag
    data = target.read_bytes()
    if how == "random":
        new = random.Random(130).randbytes(2048)
    elif how == "truncated":
        new = data[: len(data) // 2]
    elif how == "empty":
        new = b""
    elif how == "gds-like":  # a valid HEADER record, then garbage
        new = data[:6] + random.Random(7).randbytes(512)
    else:
        new = data.replace(b"rect", b"rect x", 1)
    target.write_bytes(new)
    rc, err = run(gds, mag, tmp_path / "r.tsv")
    assert rc == 1
    assert "gen_rules: error:" in err and which.upper() in err.upper()
    assert "Traceback" not in err
    assert not (tmp_path / "r.tsv").exists()


def test_missing_cell(tmp_path):
    gds, mag = build(tmp_path, KIT, cell="sky130_fd_sc_hd__inv_2")
    rc, err = run(gds, mag, tmp_path / "r.tsv")
    assert rc == 1
    assert "cell %s not found" % gen.CELL in err


@pytest.mark.parametrize("layer", [n for n in gen.LAYERS if n != "prBoundary"] + ["pwell"])
def test_missing_layer(tmp_path, layer):
    gds, mag = build(tmp_path, KIT, omit=(layer,))
    rc, err = run(gds, mag, tmp_path / "r.tsv")
    assert rc == 1
    assert layer in err and ("no shapes" in err or "not found" in err), err


@pytest.mark.parametrize("extra,message", [
    ((("nwell", (-0.3, 1.305, 0.0, 2.91)),), "must be symmetric"),
    ((("met1", (0.0, 0.2, 1.38, 0.3)),), "not centred on the rail line"),
    ((("li1", (0.0, 2.6, 1.38, 2.84)),), "li1 rails differ"),
    ((("mcon", (1.30, -0.085, 1.47, 0.085)), ("mcon", (1.30, 2.635, 1.47, 2.805))),
     "uniform pitch"),
    ((("mcon", (1.30, -0.085, 1.47, 0.085)),), "differ between the VGND and VPWR"),
    ((("prBoundary", (-0.46, 0.0, 0.0, 2.72)),), "not at the origin"),
])
def test_malformed_geometry(tmp_path, extra, message):
    gds, mag = build(tmp_path, KIT, extra=extra)
    rc, err = run(gds, mag, tmp_path / "r.tsv")
    assert rc == 1
    assert message in err, err


def test_mag_bbox_must_match_gds(tmp_path):
    gds, mag = build(tmp_path, KIT)
    mag.write_text(mag.read_text().replace("FIXED_BBOX 0 0 276 544", "FIXED_BBOX 0 0 368 544"))
    rc, err = run(gds, mag, tmp_path / "r.tsv")
    assert rc == 1
    assert "FIXED_BBOX" in err


# ===========================================================================
# Limits
# ===========================================================================
def limit_cases():
    cases = []
    for name, (lo, hi, _) in gen.LIMITS.items():
        cases.append(pytest.param(name, round(lo - STEP, 3), False, id="%s-below" % name))
        cases.append(pytest.param(name, round(hi + STEP, 3), False, id="%s-above" % name))
        cases.append(pytest.param(name, lo, True, id="%s-low" % name))
        if hi != lo:
            cases.append(pytest.param(name, hi, True, id="%s-high" % name))
    return cases


@pytest.mark.parametrize("name,value,ok", limit_cases())
def test_limit(tmp_path, name, value, ok):
    v = with_relations(dict(KIT, **{name: value}), name)
    gds, mag = build(tmp_path, v)
    out = tmp_path / "r.tsv"
    rc, err = run(gds, mag, out)
    if ok:
        assert rc == 0, err
        assert read_table(out)[2][name] == fmt(value)
    else:
        assert rc == 1
        bad = [l for l in err.splitlines() if "outside its limit" in l or " is above " in l]
        assert len(bad) == 1 and bad[0].strip().startswith(name + " = "), err
        assert not out.exists()


@pytest.mark.parametrize("lower,upper", [(a, b) for a, b, _ in gen.RELATIONS])
def test_relation(tmp_path, lower, upper):
    lo = max(gen.LIMITS[lower][0], gen.LIMITS[upper][0])
    hi = min(gen.LIMITS[lower][1], gen.LIMITS[upper][1])
    assert hi - lo >= 2 * STEP, "relation %s <= %s cannot be tested alone" % (lower, upper)
    m = round((lo + hi) / 2 / STEP) * STEP
    gds, mag = build(tmp_path, dict(KIT, **{lower: m, upper: m}), tag="eq")
    rc, err = run(gds, mag, tmp_path / "eq.tsv")
    assert rc == 0, err
    gds, mag = build(tmp_path, dict(KIT, **{lower: m + STEP, upper: m}), tag="past")
    rc, err = run(gds, mag, tmp_path / "past.tsv")
    assert rc == 1
    bad = [l for l in err.splitlines() if "outside its limit" in l or " is above " in l]
    assert len(bad) == 1 and bad[0].strip().startswith(lower + " = ") and upper in bad[0], err


def test_limits_table_is_complete():
    assert list(gen.LIMITS) == gen.NAMES
    for name, (lo, hi, why) in gen.LIMITS.items():
        assert lo <= KIT[name] <= hi, name
        assert why


# ===========================================================================
# Tcl reader
# ===========================================================================
def tclsh(tmp_path, script):
    exe = shutil.which("tclsh")
    assert exe, "tclsh not found"
    f = tmp_path / "t.tcl"
    f.write_text("source {%s}\n%s\n" % (TCL, script))
    return subprocess.run([exe, str(f)], capture_output=True, text=True, timeout=20)


def test_tcl_loads_committed_table(tmp_path):
    p = tclsh(tmp_path, "rules_load {%s}\nputs [rule cell_height]\n"
                        "puts [rule psdm_bottom]\nputs [catch {rule no_such_rule}]" % TABLE)
    assert p.returncode == 0, p.stderr
    assert p.stdout.split() == ["2.720", "1.355", "1"]


@pytest.mark.parametrize("bad", [
    "nwell_bottom\t1.305\t64/20\n",           # too few fields
    "nwell_bottom\tabc\t64/20\tx\n",          # not a number
    "nwell_bottom 1.305 64/20 x\n",           # not tab-separated
])
def test_tcl_garbled_table_fails(tmp_path, bad):
    text = open(TABLE).read() + bad
    t = tmp_path / "bad.tsv"
    t.write_text(text)
    p = tclsh(tmp_path, "rules_load {%s}\nputs [rule cell_height]" % t)
    assert p.returncode != 0
    assert "rules_load:" in p.stderr


def test_tcl_missing_table_fails(tmp_path):
    p = tclsh(tmp_path, "rules_load {%s}" % (tmp_path / "none.tsv"))
    assert p.returncode != 0
    assert "cannot read" in p.stderr
