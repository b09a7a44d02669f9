#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# hvtp4.py  hvtp.4 check of cells, kit abutments and blocks
# ---------------------------------------------------------------------------
import argparse
import functools
import os
import pathlib
import shutil
import subprocess
import sys

import klayout.db as db
import klayout.rdb as rdb

ROOT = pathlib.Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "layout" / "hvtp4.drc"
KIT_GDS = "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
KIT_CELL = "sky130_fd_sc_hd__inv_1"
CATEGORY = "hvtp.4"
STANDARDC = (81, 4)

# kit cell beside the cell under test, and the orientations of both
SIDES = ("left", "right", "above", "below")
FLIPS = ("r0", "my")


class CheckError(Exception):
    """A layout or report that the check cannot use."""


# ===========================================================================
# Layouts
# ===========================================================================
def read_top(path):
    """Layout and its single top cell."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise CheckError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]


@functools.lru_cache(maxsize=2)
def read_kit(path, name):
    """Kit layout and its named cell, read once for every cell checked."""
    if not pathlib.Path(path).is_file():
        raise CheckError(f"no kit layout at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {error}") from error
    cell = layout.cell(name)
    if cell is None:
        raise CheckError(f"{path} has no cell {name}")
    return layout, cell


def cell_box(cell, layout):
    """Cell frame from its areaid.standardc marker."""
    index = layout.find_layer(*STANDARDC)
    box = db.Box() if index is None else cell.dbbox_per_layer(index)
    if box.empty():
        raise CheckError(f"{cell.name} has no areaid.standardc ({STANDARDC[0]}/{STANDARDC[1]}) frame")
    return box


# turn of a placed cell, and the corner of its frame that lands on the
# placement point (from the frame's own lower-left corner)
TURNS = {
    "r0":   (db.DTrans.R0,   lambda box: (-box.left,  -box.bottom)),
    "my":   (db.DTrans.M90,  lambda box: (box.right,  -box.bottom)),
    "mx":   (db.DTrans.M0,   lambda box: (-box.left,  box.top)),
    "r180": (db.DTrans.R180, lambda box: (box.right,  box.top)),
}


def place(turn, frame, x, y):
    """Transformation that puts the turned frame's lower-left corner at (x, y)."""
    rotation, corner = TURNS[turn]
    dx, dy = corner(frame)
    return db.DTrans(rotation, x + dx, y + dy)


def kit_trans(side, flip, frame, kit_frame):
    """Kit cell beside the frame in the same row, or across a rail in a flipped row."""
    if side == "left":
        return place(flip, kit_frame, frame.left - kit_frame.width(), frame.bottom)
    if side == "right":
        return place(flip, kit_frame, frame.right, frame.bottom)
    turn = "mx" if flip == "r0" else "r180"
    if side == "above":
        return place(turn, kit_frame, frame.left, frame.top)
    return place(turn, kit_frame, frame.left, frame.bottom - kit_frame.height())


def abutments(cell_path, kit_path, out_dir, kit_cell=KIT_CELL):
    """The cell alone and beside the kit cell on every side and in every flip.

    Returns (label, layout path) pairs; the layouts are written to out_dir.
    """
    layout, top = read_top(cell_path)
    frame = cell_box(top, layout)
    kit_layout, kit = read_kit(str(pathlib.Path(kit_path).resolve()), kit_cell)
    kit_frame = cell_box(kit, kit_layout)

    out_dir = pathlib.Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    name = top.name
    jobs = [(name, pathlib.Path(cell_path).resolve())]
    short = kit_cell.replace("sky130_fd_sc_hd__", "")

    for own_flip in FLIPS:
        for side in SIDES:
            for flip in FLIPS:
                label = f"{name} {own_flip}, {short} {side} {flip}"
                placed = db.Layout()
                placed.dbu = layout.dbu
                own = placed.create_cell(name)
                own.copy_tree(top)
                other = placed.create_cell(kit_cell)
                other.copy_tree(kit)
                pair = placed.create_cell(f"{name}__{short}_{own_flip}_{side}_{flip}")
                pair.insert(db.DCellInstArray(own.cell_index(),
                                              place(own_flip, frame, frame.left, frame.bottom)))
                pair.insert(db.DCellInstArray(other.cell_index(), kit_trans(side, flip, frame, kit_frame)))
                path = out_dir / f"{pair.name}.gds"
                placed.write(str(path))
                jobs.append((label, path))
    return jobs


# ===========================================================================
# DRC run and reports
# ===========================================================================
def run_drc(jobs, out_dir):
    """Run the one-rule deck over (label, layout) pairs; marker count of each label."""
    out_dir = pathlib.Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    klayout = shutil.which("klayout")
    if klayout is None:
        raise CheckError("klayout is not on PATH")

    labels = [label for label, _ in jobs]
    if len(set(labels)) != len(labels):
        raise CheckError("two layouts share a label: " + ", ".join(sorted(labels)))

    lines, reports = [], []
    for index, (label, layout_path) in enumerate(jobs):
        layout_path = pathlib.Path(layout_path).resolve()
        if not layout_path.is_file():
            raise CheckError(f"no layout at {layout_path} ({label})")
        report = out_dir / f"{index:03d}.lyrdb"
        report.unlink(missing_ok=True)
        lines.append(f"{layout_path}\t{report}\n")
        reports.append((label, layout_path, report))
    job_file = out_dir / "jobs.tsv"
    job_file.write_text("".join(lines))

    log = out_dir / "klayout.log"
    with open(log, "w") as stream:
        result = subprocess.run([klayout, "-b", "-r", str(SCRIPT), "-rd", f"jobs={job_file}"],
                                stdout=stream, stderr=subprocess.STDOUT, cwd=out_dir)
    if result.returncode != 0:
        tail = log.read_text().strip().splitlines()[-5:]
        raise CheckError(f"klayout exited with {result.returncode}: " + " | ".join(tail))

    return {label: count_markers(report, layout_path) for label, layout_path, report in reports}


def count_markers(report, layout_path):
    """Markers of the hvtp.4 category in a KLayout report on the given layout."""
    report = pathlib.Path(report)
    if not report.is_file():
        raise CheckError(f"no report at {report}")
    database = rdb.ReportDatabase("hvtp4")
    try:
        database.load(str(report))
    except RuntimeError as error:
        raise CheckError(f"cannot read report {report}: {error}") from error
    # KLayout keeps the first layout's top cell in every report of a run
    expected = f"{CATEGORY} on {layout_path}"
    if database.description != expected:
        raise CheckError(f"report {report} is {database.description!r}, not {expected!r}")
    # by name, because a path splits at the dot
    found = [category for category in database.each_category() if category.name() == CATEGORY]
    if len(found) != 1:
        raise CheckError(f"report {report} has {len(found)} {CATEGORY} categories, not one")
    return found[0].num_items()


def verdict(counts):
    """0 when no layout has a marker, else 1."""
    if not counts:
        raise CheckError("no layout was checked")
    return 1 if any(counts.values()) else 0


# ===========================================================================
# Command line
# ===========================================================================
def main(argv=None):
    parser = argparse.ArgumentParser(description="hvtp.4 on cells, their kit abutments and blocks")
    parser.add_argument("layouts", nargs="+", help="GDS files with one top cell each")
    parser.add_argument("--out", required=True, help="run folder")
    parser.add_argument("--alone", action="store_true", help="no kit abutments (blocks)")
    parser.add_argument("--kit-gds", help="kit GDS (default: the kit's sky130_fd_sc_hd.gds)")
    args = parser.parse_args(argv)

    try:
        kit_gds = args.kit_gds
        if kit_gds is None and not args.alone:
            pdk_root = os.environ.get("PDK_ROOT")
            if not pdk_root:
                raise CheckError("PDK_ROOT is not set")
            kit_gds = os.path.join(pdk_root, KIT_GDS)

        out = pathlib.Path(args.out)
        jobs = []
        for path in args.layouts:
            if args.alone:
                _, top = read_top(path)
                jobs.append((top.name, path))
            else:
                jobs += abutments(path, kit_gds, out / pathlib.Path(path).stem)
        counts = run_drc(jobs, out)
        failed = verdict(counts)
    except CheckError as error:
        print(f"hvtp.4: error: {error}", file=sys.stderr)
        return 2

    width = max(len(label) for label in counts)
    for label, count in counts.items():
        print(f"hvtp.4  {label:<{width}}  {count} markers")
    marked = sum(1 for count in counts.values() if count)
    print(f"hvtp.4  {'FAIL' if failed else 'PASS'}: {len(counts)} layouts, {marked} with markers,"
          f" {sum(counts.values())} markers")
    return failed


if __name__ == "__main__":
    sys.exit(main())
