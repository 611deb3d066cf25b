from pathlib import Path

import pytest

from isochron.corners import Corner, CornerError, load_corners, shipped_combinations
from isochron.kit import find_kit

REPO = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def kit():
    return find_kit()


def test_repo_corners_load(kit):
    corners = load_corners(REPO / "corners.toml", kit)
    assert list(corners) == ["tt_1p20V_25C", "ss_1p08V_150C", "ss_1p14V_125C", "ff_1p26V_m40C", "ss_1p08V_125C",
                             "ff_1p32V_m40C"]
    assert {name: c.extrapolated for name, c in corners.items()} == {
        "tt_1p20V_25C": False, "ss_1p08V_150C": True, "ss_1p14V_125C": False, "ff_1p26V_m40C": False,
        "ss_1p08V_125C": False, "ff_1p32V_m40C": False}
    assert [name for name, c in corners.items() if c.role == "reference"] == [
        "tt_1p20V_25C", "ss_1p08V_125C", "ff_1p32V_m40C"]


def test_shipped_combinations_read_from_headers(kit):
    assert ("mos_ss", 1.08, 125.0, "sg13g2_stdcell_slow_1p08V_125C.lib") in shipped_combinations(kit)


def test_shipped_combination_as_new_is_refused(kit):
    with pytest.raises(CornerError, match="sg13g2_stdcell_slow_1p08V_125C.lib"):
        load_corners(CASES / "shipped_as_new.toml", kit)


def test_shipped_combination_as_reference_is_accepted(kit):
    assert load_corners(CASES / "shipped_as_reference.toml", kit)["ss_1p08V_125C"].role == "reference"


@pytest.mark.parametrize("case", ["near_within.toml", "near_limit.toml"])
def test_near_shipped_combination_is_refused(kit, case):
    with pytest.raises(CornerError, match="sg13g2_stdcell_slow_1p08V_125C.lib"):
        load_corners(CASES / case, kit)


def test_combinations_outside_the_match_are_accepted(kit):
    corners = load_corners(CASES / "near_outside.toml", kit)
    assert list(corners) == ["ss_near_outside", "ss_near_voltage", "ss_near_temperature"]


@pytest.mark.parametrize("temp, extrapolated", [(-40, False), (125, False), (-40.1, True), (125.1, True)])
def test_extrapolated_bounds(temp, extrapolated):
    assert Corner("c", "mos_tt", 1.2, temp, "nominal", "new").extrapolated is extrapolated


def test_temperature_edges_from_file(kit):
    corners = load_corners(CASES / "temperature_edges.toml", kit)
    assert [c.extrapolated for c in corners.values()] == [False, False, True, True]


def test_unknown_mos_section_is_refused(kit):
    with pytest.raises(CornerError, match="corner 'xx_1p20V_25C': field 'mos' is 'mos_xx'"):
        load_corners(CASES / "unknown_mos.toml", kit)


def test_garbled_toml_names_file_and_field(kit):
    with pytest.raises(CornerError) as error:
        load_corners(CASES / "garbled.toml", kit)
    assert "garbled.toml" in str(error.value)
    assert "vdd = 1.0.8" in str(error.value)


@pytest.mark.parametrize("case, field", [
    ("missing_field.toml", "temp"),
    ("text_vdd.toml", "vdd"),
    ("negative_vdd.toml", "vdd"),
    ("unknown_rc.toml", "rc"),
    ("unknown_role.toml", "role"),
    ("unknown_key.toml", "corner_model"),
    ("duplicate_name.toml", "name"),
])
def test_bad_field_names_file_corner_and_field(kit, case, field):
    with pytest.raises(CornerError) as error:
        load_corners(CASES / case, kit)
    assert f"{case}: corner 'ss_1p08V_150C': field '{field}'" in str(error.value)
