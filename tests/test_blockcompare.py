# ---------------------------------------------------------------------------
# test_blockcompare.py  comparison of the routed adders
# ---------------------------------------------------------------------------
import json
import os
import pathlib

import pytest

from ocftl import blockcheck, blockcompare
from test_blockcheck import own_text

ROOT = pathlib.Path(__file__).resolve().parents[1]
KIT_LIB = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"


@pytest.fixture(scope="module")
def areas():
    return blockcompare.liberty_areas([KIT_LIB, ROOT / "lib" / "ocftl__tt_025C_1v80.lib"])


def test_adder_area_of_the_alternating_adder_by_hand(areas):
    # 16 ocftl_carryb_1 (10 sites) and 16 ocftl_sumb_1 (10 sites), six
    # dlymetal6s4s_1 (10 sites), five or2_1 (5), nor2_4 (9), inv_4 (5),
    # ocftl_clkinv_2 (4) and 24 inv_1 (3), at 1.2512 um2 a site
    sites = 16 * (10 + 10) + 6 * 10 + 5 * 5 + 9 + 5 + 4 + 24 * 3
    area, count = blockcompare.adder_area(blockcheck.parse(own_text()), areas)
    assert area == pytest.approx(sites * 0.46 * 2.72, abs=0.01)
    assert count == 32 + 14 + 24


def test_adder_area_of_the_kit_adder_by_hand(areas):
    area, count = blockcompare.adder_area(blockcheck.parse(own_text("rca16_hd")), areas)
    assert (area, count) == (pytest.approx(16 * 20.0192), 16)


def test_adder_area_needs_every_cell_area(areas):
    partial = {name: value for name, value in areas.items() if name != "ocftl_sumb_1"}
    with pytest.raises(blockcompare.CompareError):
        blockcompare.adder_area(blockcheck.parse(own_text()), partial)


def test_liberty_without_cells_fails(tmp_path):
    empty = tmp_path / "empty.lib"
    empty.write_text("library (nokit) { }\n")
    with pytest.raises(blockcompare.CompareError):
        blockcompare.liberty_areas([empty])


def test_flow_metrics_need_every_figure(tmp_path):
    metrics = {"finish__design__instance__area__stdcell": 2600.5, "finish__design__core__area": 3800.0,
               "finish__design__die__area": 4300.0, "finish__power__total": 1.5e-3}
    path = tmp_path / "6_report.json"
    path.write_text(json.dumps(metrics))
    assert blockcompare.flow_metrics(path)["cell_area_um2"] == 2600.5
    del metrics["finish__power__total"]
    path.write_text(json.dumps(metrics))
    with pytest.raises(blockcompare.CompareError):
        blockcompare.flow_metrics(path)


def test_bench_figures_need_the_settle_time_and_read_every_line(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("errors = 0\nenergy_fj = 5298.64\nenergy_cells_fj = 4155.29\nwindow_ps = 2978.89\n"
                    "settle_ps = 2166.1\n")
    assert blockcompare.bench_figures(path)["settle_ps"] == 2166.1
    path.write_text("errors = 0\nenergy_fj = 5298.64\nenergy_cells_fj = 4155.29\nwindow_ps = 2978.89\n")
    with pytest.raises(blockcompare.CompareError):
        blockcompare.bench_figures(path)
    path.write_text("errors = 0\nsettle_ps = n/a\n")
    with pytest.raises(blockcompare.CompareError):
        blockcompare.bench_figures(path)
