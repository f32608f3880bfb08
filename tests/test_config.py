import re

import pytest

from conftest import CASES, ROOT
from erdal import config

LIMITS = ROOT / "signoff" / "erdal.limits.toml"
SHORT = CASES / "limits_short.toml"
TYP = {"name": "typ", "vdd": 3.3, "temp": 27.0, "hbt": "hbt_typ", "res": "res_typ", "cap": "cap_typ", "mos": "mos_tt"}
SLOW = {"name": "slow", "vdd": 3.135, "temp": 125.0, "hbt": "hbt_wcs", "res": "res_wcs", "cap": "cap_wcs", "mos": "mos_ss"}


@pytest.fixture(scope="module")
def limits():
    return config.load_limits(LIMITS)


# CORNERS
def test_corners_come_from_the_limits(limits):
    assert config.corner(limits, "slow") == SLOW
    assert config.corner(limits, "typ") == TYP


def test_a_corner_naming_one_model_keeps_the_others_typ():
    corner = config.corner(config.load_limits(SHORT), "fast")
    assert (corner["hbt"], corner["res"], corner["cap"], corner["mos"]) == ("hbt_bcs", "res_typ", "cap_typ", "mos_tt")


@pytest.mark.parametrize("name, message", [
    ("fast", "0 corners named fast"),
    ("hot", "corner hot has no temp"),
    ("worded", "corner worded: vdd = '3.3' is not a number"),
    ("spaced", "corner spaced: process = 't t' is not a model section"),
])
def test_a_missing_or_garbled_corner_fails(name, message):
    limits = config.load_limits(SHORT) if name != "fast" else config.load_limits(LIMITS)
    with pytest.raises(config.ConfigError, match=re.escape(message)):
        config.corner(limits, name)


def test_a_garbled_limits_file_fails():
    with pytest.raises(config.ConfigError, match="not readable as TOML"):
        config.load_limits(CASES / "limits_garbled.toml")


def test_a_missing_limits_file_fails(tmp_path):
    with pytest.raises(config.ConfigError, match="No such file"):
        config.load_limits(tmp_path / "absent.toml")


# SPECIFICATION ROWS
@pytest.mark.parametrize("cell, name", [("erdal_buf_1", "buf_swing"), ("erdal_or2_1", "or2_swing"),
                                        ("erdal_latch_1", "latch_swing")])
def test_the_swing_row_is_found_by_its_figure(limits, cell, name):
    assert config.spec_row(limits, cell, "*.swing_mv")["name"] == name


def test_a_stretch_row_is_passed_over():
    assert config.spec_row(config.load_limits(SHORT), "erdal_buf_1", "*.swing_mv")["name"] == "buf_swing"


@pytest.mark.parametrize("call, message", [
    (lambda limits: config.spec_row(limits, "erdal_or2_1", "*.swing_mv"), "0 rows of erdal_or2_1 with figure *.swing_mv"),
    (lambda limits: config.spec_row(limits, "erdal_buf_1", "headroom.*_vce_min_v"),
     "0 rows of erdal_buf_1 with figure headroom.*_vce_min_v"),
])
def test_a_missing_row_fails(call, message):
    with pytest.raises(config.ConfigError, match=re.escape(message)):
        call(config.load_limits(SHORT))


def test_two_rows_for_one_figure_fail():
    limits = config.load_limits(SHORT)
    limits["spec"].append({"name": "or2_vce_max_again", "figure": "headroom.or2_vce_max_v", "max": 1.5,
                           "cell": "erdal_or2_1"})
    message = "2 rows of erdal_or2_1 with figure headroom.*_vce_max_v"
    with pytest.raises(config.ConfigError, match=re.escape(message)):
        config.spec_row(limits, "erdal_or2_1", "headroom.*_vce_max_v")


def test_a_row_without_its_bound_fails():
    limits = config.load_limits(SHORT)
    row = config.spec_row(limits, "erdal_or2_1", "headroom.*_vce_min_v")
    with pytest.raises(config.ConfigError, match="spec or2_vce_min has no min"):
        config.number(row, "min", f"spec {row['name']}")
