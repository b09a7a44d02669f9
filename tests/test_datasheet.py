# ---------------------------------------------------------------------------
# test_datasheet.py  datasheet writer on made-up Liberty and bench figures
# ---------------------------------------------------------------------------
import json

import pytest

from ocftl import datasheet, liberty_file
from ocftl.datasheet import DatasheetError
from test_liberty_file import made_up

CORNERS = ["tt_025C_1v80", "ss_100C_1v60"]
ROWS = sorted({row for rows in datasheet.BENCH_ROWS.values() for row in rows})


@pytest.fixture
def root(tmp_path):
    (tmp_path / "lib").mkdir()
    for corner, scale in zip(CORNERS, (1.0, 1.3)):
        result = made_up(scale, corner)
        (tmp_path / "lib" / f"ocftl__{corner}.lib").write_text(liberty_file.write(result))
        folder = tmp_path / "build" / "char" / corner
        folder.mkdir(parents=True)
        (folder / "results.json").write_text(json.dumps(result))
    return tmp_path


def values_file(path, rows=ROWS, corners=CORNERS):
    lines = ["row,where,value,unit,netlist"]
    lines += [f"{row},{corner},{index + 1.5},mV,layout" for index, row in enumerate(rows) for corner in corners]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_sheet_holds_the_liberty_and_bench_figures(root, tmp_path):
    data = datasheet.load(root, CORNERS)
    values_path = values_file(tmp_path / "values.csv")
    text = datasheet.sheet("ocftl_inv_1", data, CORNERS, datasheet.bench_values(values_path), values_path)
    assert "| A | input | 1.2 | 1.2 |" in text
    assert "| C-Q | CLK falls, Y rises | any |" in text
    assert "| A&!CLK&!CLKB | 72.0 | 40.0 |" in text
    assert "| vol_inv_1 |" in text


def test_a_missing_bench_figure_fails(root, tmp_path):
    data = datasheet.load(root, CORNERS)
    values_path = values_file(tmp_path / "values.csv", corners=CORNERS[:1])
    with pytest.raises(DatasheetError):
        datasheet.sheet("ocftl_inv_1", data, CORNERS, datasheet.bench_values(values_path), values_path)


@pytest.mark.parametrize("text", ["", "a,b\n1,2\n", "row,where,value,unit\nvol_inv_1,tt_025C_1v80,high,mV\n"])
def test_a_garbled_values_table_fails(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(DatasheetError):
        datasheet.bench_values(path)


def test_missing_results_fail(root):
    (root / "build" / "char" / "ss_100C_1v60" / "results.json").unlink()
    with pytest.raises(DatasheetError):
        datasheet.load(root, CORNERS)


def test_adder_sheet_escapes_expressions_and_lists_both_outputs(root, tmp_path):
    data = datasheet.load(root, CORNERS)
    values_path = values_file(tmp_path / "values.csv")
    text = datasheet.sheet("ocftl_fa_1", data, CORNERS, datasheet.bench_values(values_path), values_path)
    assert "| Reset | 1 | 0 | 1 | 1 |" in text
    assert "| Window | 0 | 0 | A&B\\|CIN&(A\\|B) | A^B^CIN |" in text
    assert "| C-Q | CLK falls, SUM falls | any |" in text
    assert "| A | rise | tt_025C_1v80 |" in text and "| A | fall | tt_025C_1v80 |" in text
    for line in text.splitlines():
        if line.startswith("| A to SUM"):
            assert line.count(" | ") == 8, line


def test_half_adder_sheet(root, tmp_path):
    data = datasheet.load(root, CORNERS)
    values_path = values_file(tmp_path / "values.csv")
    text = datasheet.sheet("ocftl_ha_1", data, CORNERS, datasheet.bench_values(values_path), values_path)
    assert "| Reset | 1 | 0 | 1 | 1 |" in text
    assert "| Window | 0 | 0 | A&B | A^B |" in text
    assert "| B | rise | ss_100C_1v60 |" in text and "| B | fall | ss_100C_1v60 |" in text
    assert "K_N and SUM_N" in text
    for row in ("vol_ha_1", "swing_ha_1", "late_current_ha_1"):
        assert f"| {row} |" in text


def test_fa_2_sheet_lists_its_own_rows(root, tmp_path):
    data = datasheet.load(root, CORNERS)
    values_path = values_file(tmp_path / "values.csv")
    text = datasheet.sheet("ocftl_fa_2", data, CORNERS, datasheet.bench_values(values_path), values_path)
    assert "| Window | 0 | 0 | A&B\\|CIN&(A\\|B) | A^B^CIN |" in text
    for row in ("vol_fa_2", "swing_fa_2", "late_current_fa_2"):
        assert f"| {row} |" in text
    assert "| vol_fa_1_carry |" not in text
