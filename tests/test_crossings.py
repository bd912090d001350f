import importlib.util
from pathlib import Path

import pytest

_SPEC = importlib.util.spec_from_file_location("crossings", Path(__file__).resolve().parents[1] / "benches" / "crossings.py")
crossings = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(crossings)

HEADER = """* ss_cold vdd=1.32
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.lib cornerHBT.lib hbt_wcs
.temp -20
.param vdd=1.32
.param vcm=0.4
"""


@pytest.mark.parametrize("first, second", [(10.6661, 8.87551), (8.87551, 10.6661)])
def test_figures_keep_every_value_in_order(first, second):
    text = f"bias_ratio = 1.48\ncm_error_mv = {first}\nbias_ratio = 1.49\ncm_error_mv = {second}\n"
    assert crossings.figures(text)["cm_error_mv"] == [first, second]


def test_figures_skip_lines_that_are_not_figures():
    text = "Error: no such vector\nnote = see above\ncode_fast = 11\n  tuned_error_fast_pct = -0.4108  \n"
    assert crossings.figures(text) == {"code_fast": [11.0], "tuned_error_fast_pct": [-0.4108]}


def test_rewrite_sets_sections_supply_and_temperature():
    text = crossings.rewrite(HEADER, {"res_wcs": "res_bcs", "cap_wcs": "cap_bcs"}, 1.08, 105, "header")
    assert "res_bcs" in text and "cap_bcs" in text and "res_wcs" not in text
    assert "mos_ss" in text and "hbt_wcs" in text
    assert ".param vdd=1.08\n" in text and ".temp 105\n" in text and ".param vcm=0.4" in text


def test_rewrite_fails_on_a_missing_section():
    with pytest.raises(crossings.CrossingError, match="no section mos_tt"):
        crossings.rewrite(HEADER, {"mos_tt": "mos_ff"}, 1.32, -20, "header")


def test_rewrite_fails_without_a_temperature():
    with pytest.raises(crossings.CrossingError, match="no vdd or no temp"):
        crossings.rewrite(HEADER.replace(".temp -20\n", ""), {"mos_ss": "mos_ff"}, 1.32, -20, "header")
