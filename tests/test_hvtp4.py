# ---------------------------------------------------------------------------
# test_hvtp4.py  project check of hvtp.4
# ---------------------------------------------------------------------------
import concurrent.futures
import os
import pathlib
import subprocess

import pytest

import klayout.db as db
import klayout.rdb as rdb

from ocftl import hvtp4
from ocftl.hvtp4 import CheckError

ROOT = pathlib.Path(__file__).resolve().parents[1]
CELLS = ["ocftl_inv_1", "ocftl_clkinv_2"]
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_DECK = PDK_ROOT / "sky130A/libs.tech/klayout/drc/sky130A.lydrc"
KIT_GDS = PDK_ROOT / hvtp4.KIT_GDS

HVTP = (78, 44)
LIMIT = 0.18
JUST_UNDER = 0.175      # one grid step of 0.005 um short of the limit
REVIEW_BAND = 0.15      # the band of the repair issue's planted copy


# ===========================================================================
# Layouts
# ===========================================================================
def built(cell):
    path = ROOT / "build/gds" / f"{cell}.gds"
    if not path.is_file():
        pytest.fail(f"no {path} (run make library first)")
    return path


def gate_top(layout, cell):
    """Highest edge of the cell's plain pfet gates, in um."""
    def region(layer, datatype):
        return db.Region(cell.begin_shapes_rec(layout.layer(layer, datatype)))
    gates = region(65, 20) & region(66, 20) & region(94, 20)
    assert not gates.is_empty(), f"{cell.name} has no pfet gate"
    return gates.bbox().top * layout.dbu


def with_band(source, target, gap):
    """Copy of a built cell whose hvtp is one band from `gap` above its highest pfet gate to the top edge."""
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    hvtp = layout.layer(*HVTP)
    frame = hvtp4.cell_box(top, layout)
    bottom = gate_top(layout, top) + gap
    top.shapes(hvtp).clear()
    top.shapes(hvtp).insert(db.DBox(frame.left, bottom, frame.right, frame.top))
    layout.write(str(target))
    return target


def edge_gate_cell(path, name, gap, side):
    """Three-site cell with one plain pfet gate `gap` from its left, right or top edge, and no hvtp."""
    width = 1.38
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)

    def draw(layer, box):
        cell.shapes(layout.layer(*layer)).insert(box)

    draw((81, 4), db.DBox(0, 0, width, 2.72))
    draw((64, 20), db.DBox(-0.19, 1.305, width + 0.19, 2.91))
    draw((94, 20), db.DBox(0, 1.355, width, 2.91))
    if side == "right":
        draw((65, 20), db.DBox(0.6, 1.5, width - 0.05, 2.1))
        draw((66, 20), db.DBox(width - gap - 0.15, 1.4, width - gap, 2.2))
    elif side == "left":
        draw((65, 20), db.DBox(0.05, 1.5, width - 0.6, 2.1))
        draw((66, 20), db.DBox(gap, 1.4, gap + 0.15, 2.2))
    else:
        draw((65, 20), db.DBox(0.3, 1.9, 1.1, 2.72 - gap))
        draw((66, 20), db.DBox(0.6, 1.8, 0.75, 2.7))
    layout.write(str(path))
    return path


SWITCHES = {"FEOL    = false": "FEOL    = true",
            "BEOL    = true": "BEOL    = false",
            "OFFGRID = true": "OFFGRID = false"}


def kit_deck(work):
    """Copy of the kit's sky130A.lydrc with its FEOL section on and the rest off."""
    text = KIT_DECK.read_text()
    for old, new in SWITCHES.items():
        assert text.count(old) == 1, f"kit deck has {text.count(old)} lines '{old}'"
        text = text.replace(old, new)
    deck = work / "sky130A_feol.lydrc"
    deck.write_text(text)
    return deck


def kit_deck_count(deck, work, layout_path):
    """hvtp.4 markers of the switched kit deck on one layout."""
    report = work / f"kit_{pathlib.Path(layout_path).stem}.lyrdb"
    result = subprocess.run(["klayout", "-b", "-r", str(deck), "-rd", f"input={layout_path}",
                             "-rd", f"report={report}"], capture_output=True, text=True, cwd=work)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    database = rdb.ReportDatabase("kit")
    database.load(str(report))
    found = [category for category in database.each_category() if category.name() == "hvtp.4"]
    assert len(found) == 1, "kit report has no hvtp.4 category"
    return found[0].num_items()


# ===========================================================================
# Band above the pfet gates of the built cells
# ===========================================================================
@pytest.fixture(scope="module")
def bands(tmp_path_factory):
    """Marker counts of the built cells with their band moved, and the kit deck's on two of them."""
    work = tmp_path_factory.mktemp("bands")
    jobs = []
    for cell in CELLS:
        jobs.append((f"{cell} built", built(cell)))
        for gap in (JUST_UNDER, LIMIT, 0.0, -0.05):
            jobs.append((f"{cell} {gap}", with_band(built(cell), work / f"{cell}_{gap}.gds", gap)))
    review = with_band(built("ocftl_inv_1"), work / "ocftl_inv_1_review.gds", REVIEW_BAND)
    jobs.append(("ocftl_inv_1 review", review))

    # the deck is written before the runs start, which share it
    deck = kit_deck(work)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        kit_clean = pool.submit(kit_deck_count, deck, work, built("ocftl_inv_1"))
        kit_review = pool.submit(kit_deck_count, deck, work, review)
        counts = hvtp4.run_drc(jobs, work / "run")
        counts["kit clean"] = kit_clean.result()
        counts["kit review"] = kit_review.result()
    return counts


@pytest.mark.parametrize("cell", CELLS)
def test_built_cells_are_clean(bands, cell):
    assert bands[f"{cell} built"] == 0


@pytest.mark.parametrize("cell", CELLS)
def test_band_just_under_the_limit_fails(bands, cell):
    assert bands[f"{cell} {JUST_UNDER}"] > 0


def test_band_just_under_the_limit_marks_t1_and_t3(bands):
    # T2's gate ends 0.08 um lower, so it is 0.255 um from that band
    assert bands[f"ocftl_inv_1 {JUST_UNDER}"] == 2


@pytest.mark.parametrize("cell", CELLS)
def test_band_at_the_limit_passes(bands, cell):
    assert bands[f"{cell} {LIMIT}"] == 0


@pytest.mark.parametrize("cell", CELLS)
def test_band_touching_or_crossing_a_gate_fails(bands, cell):
    assert bands[f"{cell} 0.0"] > 0
    assert bands[f"{cell} -0.05"] > 0


def test_same_counts_as_the_kit_deck(bands):
    """The kit's sky130A.lydrc, FEOL section on, against this check on the same two layouts.

    Built ocftl_inv_1: kit deck 0 hvtp.4 markers, this check 0.
    Band lowered to 0.15 um above the T1 and T3 gates: kit deck 2, this check 2.
    """
    assert bands["kit clean"] == bands["ocftl_inv_1 built"] == 0
    assert bands["kit review"] == bands["ocftl_inv_1 review"] == 2


# ===========================================================================
# Kit cell abutted to a gate near the shared edge
# ===========================================================================
@pytest.fixture(scope="module")
def edges(tmp_path_factory):
    work = tmp_path_factory.mktemp("edges")
    jobs = []
    for name, gap, side in [("edge_right_under", JUST_UNDER, "right"),
                            ("edge_right_limit", LIMIT, "right"),
                            ("edge_left_under", JUST_UNDER, "left"),
                            ("edge_top_under", JUST_UNDER, "top"),
                            ("edge_top_limit", LIMIT, "top")]:
        path = edge_gate_cell(work / f"{name}.gds", name, gap, side)
        jobs += hvtp4.abutments(path, KIT_GDS, work / name)
    return hvtp4.run_drc(jobs, work / "run")


def labels_of(counts, name):
    return [label for label in counts if label == name or label.startswith(name + " ")]


def failing(counts, name):
    return sorted(label for label in labels_of(counts, name) if counts[label])


def test_kit_cell_beside_a_gate_just_under_the_limit_fails(edges):
    assert failing(edges, "edge_right_under") == [
        "edge_right_under my, inv_1 left my", "edge_right_under my, inv_1 left r0",
        "edge_right_under r0, inv_1 right my", "edge_right_under r0, inv_1 right r0"]
    assert failing(edges, "edge_left_under") == [
        "edge_left_under my, inv_1 right my", "edge_left_under my, inv_1 right r0",
        "edge_left_under r0, inv_1 left my", "edge_left_under r0, inv_1 left r0"]


def test_kit_row_above_a_gate_just_under_the_limit_fails(edges):
    assert failing(edges, "edge_top_under") == [
        "edge_top_under my, inv_1 above my", "edge_top_under my, inv_1 above r0",
        "edge_top_under r0, inv_1 above my", "edge_top_under r0, inv_1 above r0"]


@pytest.mark.parametrize("name", ["edge_right_limit", "edge_top_limit"])
def test_kit_cell_beside_a_gate_at_the_limit_passes(edges, name):
    labels = labels_of(edges, name)
    assert len(labels) == 1 + len(hvtp4.SIDES) * len(hvtp4.FLIPS) ** 2
    assert failing(edges, name) == []


@pytest.mark.parametrize("turn", sorted(hvtp4.TURNS))
def test_placed_frame_lands_on_the_point(turn):
    frame = db.DBox(1.0, 2.0, 3.5, 4.72)
    placed = hvtp4.place(turn, frame, 10.0, 20.0).trans(frame)
    assert (placed.left, placed.bottom) == pytest.approx((10.0, 20.0))
    assert (placed.width(), placed.height()) == pytest.approx((2.5, 2.72))


# ===========================================================================
# Verdict and broken inputs
# ===========================================================================
def test_verdict_fails_on_a_marker_in_either_order():
    assert hvtp4.verdict({"a": 0, "b": 2}) == 1
    assert hvtp4.verdict({"b": 2, "a": 0}) == 1
    assert hvtp4.verdict({"a": 0, "b": 0}) == 0
    with pytest.raises(CheckError):
        hvtp4.verdict({})


def test_missing_layout_fails(tmp_path, capsys):
    assert hvtp4.main(["--out", str(tmp_path), str(tmp_path / "absent.gds")]) == 2
    assert "no layout" in capsys.readouterr().err
    with pytest.raises(CheckError, match="no layout"):
        hvtp4.run_drc([("absent", tmp_path / "absent.gds")], tmp_path)


def test_unreadable_layout_fails(tmp_path):
    garbage = tmp_path / "garbage.gds"
    garbage.write_bytes(b"not a stream file\n")
    with pytest.raises(CheckError, match="cannot read"):
        hvtp4.read_top(garbage)
    with pytest.raises(CheckError, match="klayout exited"):
        hvtp4.run_drc([("garbage", garbage)], tmp_path / "run")


def test_missing_kit_layout_or_cell_fails(tmp_path):
    cell = built("ocftl_inv_1")
    with pytest.raises(CheckError, match="no kit layout"):
        hvtp4.abutments(cell, tmp_path / "nokit.gds", tmp_path)
    with pytest.raises(CheckError, match="has no cell"):
        hvtp4.abutments(cell, KIT_GDS, tmp_path, kit_cell="nokit__inv_1")
    garbage = tmp_path / "nokit_garbage.gds"
    garbage.write_bytes(b"not a stream file\n")
    with pytest.raises(CheckError, match="cannot read"):
        hvtp4.abutments(cell, garbage, tmp_path)


def test_layout_without_frame_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("frameless").shapes(layout.layer(66, 20)).insert(db.Box(0, 0, 150, 500))
    path = tmp_path / "frameless.gds"
    layout.write(str(path))
    with pytest.raises(CheckError, match="areaid.standardc"):
        hvtp4.abutments(path, KIT_GDS, tmp_path)


def report_for(path, layout_path, categories):
    database = rdb.ReportDatabase("made")
    database.description = f"{hvtp4.CATEGORY} on {layout_path}"
    database.top_cell_name = "top"
    for name in categories:
        database.create_category(name)
    database.save(str(path))
    return path


def test_garbled_report_fails(tmp_path):
    report = tmp_path / "garbled.lyrdb"
    report.write_text("<?xml version=\"1.0\"?>\n<report-database>\n <categories>\n")
    with pytest.raises(CheckError, match="cannot read report"):
        hvtp4.count_markers(report, "/any.gds")
    with pytest.raises(CheckError, match="no report"):
        hvtp4.count_markers(tmp_path / "absent.lyrdb", "/any.gds")


def test_report_without_the_rule_or_of_another_layout_fails(tmp_path):
    good = report_for(tmp_path / "good.lyrdb", "/cell.gds", ["hvtp.4"])
    assert hvtp4.count_markers(good, "/cell.gds") == 0
    with pytest.raises(CheckError, match="not '"):
        hvtp4.count_markers(good, "/other.gds")
    other = report_for(tmp_path / "other.lyrdb", "/cell.gds", ["hvtp.3"])
    with pytest.raises(CheckError, match="0 hvtp.4 categories"):
        hvtp4.count_markers(other, "/cell.gds")


def test_command_prints_each_layout_and_fails_on_a_marker(tmp_path, capsys):
    faulty = with_band(built("ocftl_inv_1"), tmp_path / "faulty.gds", JUST_UNDER)
    copy = tmp_path / "copy"
    copy.mkdir()
    faulty = faulty.rename(copy / "ocftl_inv_1.gds")
    status = hvtp4.main(["--alone", "--out", str(tmp_path / "run"), str(built("ocftl_clkinv_2")), str(faulty)])
    lines = capsys.readouterr().out.splitlines()
    assert status == 1
    assert lines[0].split()[1:] == ["ocftl_clkinv_2", "0", "markers"]
    assert lines[1].split()[1:] == ["ocftl_inv_1", "2", "markers"]
    assert lines[2].startswith("hvtp.4  FAIL: 2 layouts, 1 with markers, 2 markers")
