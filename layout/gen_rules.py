#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# gen_rules.py  layout rule table measured on the kit inverter
# ---------------------------------------------------------------------------
import argparse
import math
import os
import re
import sys

CELL = "sky130_fd_sc_hd__inv_1"
SITES_IN_CELL = 3          # inv_1 is three unithd sites wide
GRID = 0.005               # table grid (um)
EPS = 1e-6                 # tolerance of the limit checks (um)
MAG_BASE_UNIT = 0.01       # um per Magic unit at magscale 1 1

GDS_REL = "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
MAG_REL = "sky130A/libs.ref/sky130_fd_sc_hd/mag/sky130_fd_sc_hd__inv_1.mag"
OUT_DEFAULT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "rules.tsv")

# GDS layer and datatype
LAYERS = {
    "prBoundary":       (236, 0),
    "areaid.standardc": (81, 4),
    "nwell":            (64, 20),
    "diff":             (65, 20),
    "li1":              (67, 20),
    "mcon":             (67, 44),
    "met1":             (68, 20),
    "hvtp":             (78, 44),
    "nsdm":             (93, 44),
    "psdm":             (94, 20),
    "npc":              (95, 20),
}


# ===========================================================================
# Limits
# ===========================================================================
# Both ends are inclusive and in um. They are checked on the unrounded values.
LIMITS = {
    "cell_height":      (2.72,   2.72,  "unithd row height"),
    "site_width":       (0.46,   0.46,  "unithd site width"),
    "nwell_bottom":     (1.0,    1.6,   "nwell edge in the middle of the cell"),
    "nwell_top":        (2.72,   3.02,  "nwell covers the VPWR edge, at most 0.3 past it"),
    "nwell_side":       (0.0,    0.5,   "nwell extension past the left/right edge"),
    "pwell_bottom":     (-0.3,   0.3,   "pwell reaches the VGND edge (within 0.3)"),
    "pwell_top":        (0.5,    1.3,   "pwell edge in the lower half"),
    "nsdm_bottom":      (-0.3,   0.0,   "nsdm covers the VGND edge, at most 0.3 past it"),
    "nsdm_top":         (0.5,    1.3,   "nsdm edge in the lower half"),
    "psdm_bottom":      (1.0,    1.6,   "psdm edge in the middle of the cell"),
    "psdm_top":         (2.72,   3.02,  "psdm covers the VPWR edge, at most 0.3 past it"),
    "hvtp_bottom":      (1.0,    1.6,   "hvtp edge in the middle of the cell"),
    "hvtp_top":         (2.72,   3.02,  "hvtp covers the VPWR edge, at most 0.3 past it"),
    "npc_bottom":       (0.5,    1.3,   "npc band between the diffusion rows"),
    "npc_top":          (1.0,    1.6,   "npc band between the diffusion rows"),
    "areaid_bottom":    (0.0,    0.0,   "areaid.standardc covers the whole cell"),
    "areaid_top":       (2.72,   2.72,  "areaid.standardc covers the whole cell"),
    "met1_rail_half":   (0.2,    0.3,   "met1 rails 0.40..0.60 wide"),
    "li_rail_half":     (0.085,  0.2,   "li1 rail band 0.17 (li1 min width)..0.40 high"),
    "mcon_rail_offset": (0.085,  0.375, "first rail mcon centre inside the first site"),
    "mcon_rail_pitch":  (0.46,   0.46,  "one rail mcon per site"),
    "ndiff_bottom":     (0.1,    0.6,   "lowest diffusion edge clear of the VGND edge"),
    "pdiff_top":        (2.12,   2.62,  "highest diffusion edge clear of the VPWR edge"),
    "nsdm_side":        (0.0,    0.3,   "nsdm reaches the side edges, at most 0.3 past"),
    "psdm_side":        (0.0,    0.3,   "psdm reaches the side edges, at most 0.3 past"),
    "hvtp_side":        (0.0,    0.3,   "hvtp reaches the side edges, at most 0.3 past"),
}

# lower value, upper value, reason
RELATIONS = [
    ("pwell_top", "nwell_bottom", "pwell and nwell must not overlap"),
    ("nsdm_top",  "psdm_bottom",  "nsdm top must be below (or at) psdm bottom"),
]


# ===========================================================================
# Table
# ===========================================================================
# name, layer column, source column
ROWS = [
    ("cell_height",      "236/0", "prBoundary bbox height (areaid 81/4 if no prBoundary)"),
    ("site_width",       "236/0", "prBoundary bbox width / 3 (inv_1 is 3 unithd sites)"),
    ("nwell_bottom",     "64/20", "nwell bbox bottom"),
    ("nwell_top",        "64/20", "nwell bbox top"),
    ("nwell_side",       "64/20", "nwell extension past the left and right cell edges"),
    ("pwell_bottom",     "pwell", "mag << pwell >> rects, union bottom"),
    ("pwell_top",        "pwell", "mag << pwell >> rects, union top"),
    ("nsdm_bottom",      "93/44", "nsdm bbox bottom"),
    ("nsdm_top",         "93/44", "nsdm bbox top"),
    ("psdm_bottom",      "94/20", "psdm bbox bottom"),
    ("psdm_top",         "94/20", "psdm bbox top"),
    ("hvtp_bottom",      "78/44", "hvtp bbox bottom"),
    ("hvtp_top",         "78/44", "hvtp bbox top"),
    ("npc_bottom",       "95/20", "npc bbox bottom"),
    ("npc_top",          "95/20", "npc bbox top"),
    ("areaid_bottom",    "81/4",  "areaid.standardc bbox bottom"),
    ("areaid_top",       "81/4",  "areaid.standardc bbox top"),
    ("met1_rail_half",   "68/20", "half height of the full-width met1 band on y=0 and y=height"),
    ("li_rail_half",     "67/20", "half height of the full-width li1 band on y=0 and y=height"),
    ("mcon_rail_offset", "67/44", "x of the first mcon centre on the rail lines"),
    ("mcon_rail_pitch",  "67/44", "x pitch of the mcons on the rail lines"),
    ("ndiff_bottom",     "65/20", "lowest diff edge"),
    ("pdiff_top",        "65/20", "highest diff edge"),
    ("nsdm_side",        "93/44", "nsdm extension past the left and right cell edges"),
    ("psdm_side",        "94/20", "psdm extension past the left and right cell edges"),
    ("hvtp_side",        "78/44", "hvtp extension past the left and right cell edges"),
]
NAMES = [row[0] for row in ROWS]
assert set(NAMES) == set(LIMITS), "ROWS and LIMITS must name the same values"

HEADER = [
    "# OCFTL layout rule table: GENERATED by layout/gen_rules.py, DO NOT EDIT.",
    "# Measured on the kit inverter %s (sky130_fd_sc_hd.gds; pwell from" % CELL,
    "# sky130_fd_sc_hd__inv_1.mag). Values in um from the cell's lower-left corner,",
    "# rounded to 0.005 um. Regenerate with: python3 layout/gen_rules.py",
]


class RuleError(Exception):
    """Reason, for the user, why the table cannot be generated."""


# ===========================================================================
# Input files
# ===========================================================================
def default_paths():
    root = os.environ.get("PDK_ROOT")
    if not root:
        return None, None
    return os.path.join(root, GDS_REL), os.path.join(root, MAG_REL)


def check_file(path, what):
    if path is None:
        raise RuleError("no %s file: PDK_ROOT is not set and no --%s given" % (what, what.lower()))
    if not os.path.exists(path):
        raise RuleError("%s file not found: %s" % (what, path))
    if not os.path.isfile(path):
        raise RuleError("%s path is not a file: %s" % (what, path))
    if not os.access(path, os.R_OK):
        raise RuleError("%s file not readable: %s" % (what, path))


def read_gds(path):
    """(layout, cell) of CELL in the GDS file."""
    import klayout.db as db

    check_file(path, "GDS")
    with open(path, "rb") as stream:
        head = stream.read(4)
    # GDSII HEADER record (length 6, type 2)
    if head != b"\x00\x06\x00\x02":
        raise RuleError("not a GDSII file (bad HEADER record): %s" % path)
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as exc:
        reason = str(exc).split(" in Layout.read")[0]
        raise RuleError("cannot read GDS file %s: %s" % (path, reason))
    if not layout.has_cell(CELL):
        raise RuleError("cell %s not found in GDS file %s" % (CELL, path))
    return layout, layout.cell(CELL)


def read_mag_pwell(path):
    """Pwell rects (x1, y1, x2, y2) and FIXED_BBOX (or None) of the MAG file, in um."""
    # The kit GDS carries no pwell, so it is taken from the Magic view.
    check_file(path, "MAG")
    try:
        with open(path, "r", encoding="ascii") as stream:
            lines = stream.read().splitlines()
    except UnicodeDecodeError:
        raise RuleError("cannot read MAG file %s: not ASCII text" % path)
    except OSError as exc:
        raise RuleError("cannot read MAG file %s: %s" % (path, exc))
    if not lines or lines[0].strip() != "magic":
        raise RuleError("not a Magic layout (first line is not 'magic'): %s" % path)

    num, den = 1, 1
    layer = None
    rects = []
    bbox = None
    for number, line in enumerate(lines[1:], start=2):
        text = line.strip()
        match = re.match(r"^magscale\s+(\S+)\s+(\S+)$", text)
        if match:
            try:
                num, den = int(match.group(1)), int(match.group(2))
            except ValueError:
                num = den = 0
            if num <= 0 or den <= 0:
                raise RuleError("%s:%d: bad magscale line: %r" % (path, number, text))
            continue
        match = re.match(r"^<<\s*(\S+)\s*>>$", text)
        if match:
            layer = match.group(1)
            continue
        if layer == "pwell" and text.startswith("rect"):
            parts = text.split()
            try:
                if len(parts) != 5:
                    raise ValueError
                x1, y1, x2, y2 = (int(p) for p in parts[1:])
            except ValueError:
                raise RuleError("%s:%d: bad pwell rect line: %r" % (path, number, text))
            if x2 <= x1 or y2 <= y1:
                raise RuleError("%s:%d: empty pwell rect: %r" % (path, number, text))
            rects.append((x1, y1, x2, y2))
        if text.startswith("string FIXED_BBOX"):
            parts = text.split()
            try:
                if len(parts) != 6:
                    raise ValueError
                bbox = tuple(int(p) for p in parts[2:])
            except ValueError:
                raise RuleError("%s:%d: bad FIXED_BBOX line: %r" % (path, number, text))
    if lines[-1].strip() != "<< end >>":
        raise RuleError("MAG file is truncated (no '<< end >>' line): %s" % path)
    if not rects:
        raise RuleError("layer pwell not found in MAG file %s" % path)

    # Magic units are 0.01 um * N / D for magscale N D.
    unit = MAG_BASE_UNIT * num / den
    rects = [tuple(v * unit for v in r) for r in rects]
    if bbox is not None:
        bbox = tuple(v * unit for v in bbox)
    return rects, bbox


# ===========================================================================
# Measurements
# ===========================================================================
def layer_region(layout, cell, name, required=True):
    import klayout.db as db

    layer, datatype = LAYERS[name]
    index = layout.find_layer(layer, datatype)
    region = db.Region()
    if index is not None:
        region = db.Region(cell.begin_shapes_rec(index))
    if region.is_empty() and required:
        raise RuleError("layer %s %d/%d has no shapes in cell %s" % (name, layer, datatype, CELL))
    return region.merged()


def rail_band(region, y0, width, name, span):
    """Half height (dbu) of the full-width band of region centred on the line y = y0.

    Straps merged into the rail (li1 in the kit inverter) do not cover the full
    width, so they do not widen the band.
    """
    import klayout.db as db

    strip = db.Region(db.Box(0, y0 - span, width, y0 + span))
    holes = (strip - region).merged()
    lo, hi = y0 - span, y0 + span
    for polygon in holes.each():
        box = polygon.bbox()
        if box.top <= y0:
            lo = max(lo, box.top)
        elif box.bottom >= y0:
            hi = min(hi, box.bottom)
        else:
            raise RuleError("%s does not cover the full cell width on the rail line y=%d dbu"
                            % (name, y0))
    if hi - lo <= 0:
        raise RuleError("%s has no rail on the line y=%d dbu" % (name, y0))
    if (y0 - lo) != (hi - y0):
        raise RuleError("%s rail band %d..%d dbu is not centred on the rail line y=%d dbu"
                        % (name, lo, hi, y0))
    return hi - y0


def side_extension(box, width, name):
    left, right = -box.left, box.right - width
    if left != right:
        raise RuleError("%s extends %d dbu past the left edge but %d dbu past the right edge "
                        "(must be symmetric)" % (name, left, right))
    return left


def rail_mcons(mcon, y0, name):
    xs = sorted((p.bbox().left + p.bbox().right) / 2.0
                for p in mcon.each() if p.bbox().bottom < y0 < p.bbox().top)
    if len(xs) < 2:
        raise RuleError("need at least two mcon 67/44 on the %s rail line, found %d"
                        % (name, len(xs)))
    return xs


def measure(gds_path, mag_path):
    """Rule values of the kit inverter, {name: um}."""
    layout, cell = read_gds(gds_path)
    dbu = layout.dbu
    pwell_rects, mag_bbox = read_mag_pwell(mag_path)

    # Cell frame
    boundary = layer_region(layout, cell, "prBoundary", required=False)
    area = layer_region(layout, cell, "areaid.standardc")
    frame = (boundary if not boundary.is_empty() else area).bbox()
    if frame.left != 0 or frame.bottom != 0:
        raise RuleError("cell boundary of %s starts at (%g, %g), not at the origin"
                        % (CELL, frame.left * dbu, frame.bottom * dbu))
    width, height = frame.width(), frame.height()
    if mag_bbox is not None:
        want = (0.0, 0.0, width * dbu, height * dbu)
        if any(abs(a - b) > EPS for a, b in zip(mag_bbox, want)):
            raise RuleError("MAG FIXED_BBOX %s does not match the GDS cell boundary %s"
                            % (tuple(round(v, 4) for v in mag_bbox), want))

    values = {}
    values["cell_height"] = height * dbu
    values["site_width"] = width * dbu / SITES_IN_CELL

    # Wells and implants
    for layer in ("nwell", "nsdm", "psdm", "hvtp"):
        box = layer_region(layout, cell, layer).bbox()
        values[layer + "_bottom"] = box.bottom * dbu
        values[layer + "_top"] = box.top * dbu
        values[layer + "_side"] = side_extension(box, width, layer) * dbu

    values["pwell_bottom"] = min(r[1] for r in pwell_rects)
    values["pwell_top"] = max(r[3] for r in pwell_rects)

    for layer, key in (("npc", "npc"), ("areaid.standardc", "areaid")):
        box = layer_region(layout, cell, layer).bbox()
        values[key + "_bottom"] = box.bottom * dbu
        values[key + "_top"] = box.top * dbu

    # Rails
    span = height // 2
    for layer, key in (("met1", "met1_rail_half"), ("li1", "li_rail_half")):
        region = layer_region(layout, cell, layer)
        bottom = rail_band(region, 0, width, layer, span)
        top = rail_band(region, height, width, layer, span)
        if bottom != top:
            raise RuleError("%s rails differ: half height %g um at the bottom, %g um at the top"
                            % (layer, bottom * dbu, top * dbu))
        values[key] = bottom * dbu

    mcon = layer_region(layout, cell, "mcon")
    bottom, top = rail_mcons(mcon, 0, "VGND"), rail_mcons(mcon, height, "VPWR")
    if bottom != top:
        raise RuleError("mcon x positions differ between the VGND and VPWR rails")
    steps = {b - a for a, b in zip(bottom, bottom[1:])}
    if len(steps) != 1:
        raise RuleError("rail mcons are not on a uniform pitch: x = %s um"
                        % [x * dbu for x in bottom])
    values["mcon_rail_offset"] = bottom[0] * dbu
    values["mcon_rail_pitch"] = steps.pop() * dbu

    # Diffusion
    diff = layer_region(layout, cell, "diff").bbox()
    values["ndiff_bottom"] = diff.bottom * dbu
    values["pdiff_top"] = diff.top * dbu
    return values


# ===========================================================================
# Checks and output
# ===========================================================================
def check(values):
    """One message per value outside its limit or relation."""
    errors = []
    for name in NAMES:
        lo, hi, why = LIMITS[name]
        x = values[name]
        if not (lo - EPS <= x <= hi + EPS):
            errors.append("%s = %.4f um is outside its limit [%g, %g] (%s)"
                          % (name, x, lo, hi, why))
    for a, b, why in RELATIONS:
        if values[a] > values[b] + EPS:
            errors.append("%s = %.4f um is above %s = %.4f um (%s)"
                          % (a, values[a], b, values[b], why))
    return errors


def snap(x):
    """x (um) on the 0.005 um grid, with three decimals."""
    n = math.floor(x / GRID + 0.5 + 1e-9)
    text = "%.3f" % (n * GRID)
    return "0.000" if text == "-0.000" else text


def render(values):
    out = list(HEADER)
    out.append("\t".join(("name", "value_um", "layer", "source")))
    for name, layer, source in ROWS:
        out.append("\t".join((name, snap(values[name]), layer, source)))
    return "\n".join(out) + "\n"


def main(argv=None):
    gds_default, mag_default = default_paths()
    parser = argparse.ArgumentParser(description="Generate the OCFTL layout rule table from the "
                                     "kit inverter %s." % CELL)
    parser.add_argument("--gds", default=gds_default,
                        help="kit GDS (default $PDK_ROOT/%s)" % GDS_REL)
    parser.add_argument("--mag", default=mag_default,
                        help="kit MAG (default $PDK_ROOT/%s)" % MAG_REL)
    parser.add_argument("--out", default=OUT_DEFAULT,
                        help="output table (default layout/rules.tsv)")
    args = parser.parse_args(argv)

    # Nothing is written unless every value passes.
    try:
        values = measure(args.gds, args.mag)
        errors = check(values)
        if errors:
            raise RuleError("value(s) outside their limits:\n  " + "\n  ".join(errors))
        text = render(values)
        try:
            with open(args.out, "w") as stream:
                stream.write(text)
        except OSError as exc:
            raise RuleError("cannot write %s: %s" % (args.out, exc))
    except RuleError as exc:
        print("gen_rules: error: %s" % exc, file=sys.stderr)
        return 1
    print("gen_rules: wrote %s (%d values)" % (args.out, len(ROWS)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
